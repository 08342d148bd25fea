"""The generator's widths on the kit's own netlists, beside the kit's widths, under the kit's rules
alone and with our hardening rules."""

from dataclasses import replace
from pathlib import Path

from ubrik.errors import UbrikError
from ubrik.rules import check_bands, finger_width, pdk_root, to_grid, um

KIT_CDL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
CELLS = ["sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_inv_2", "sg13g2_tielo", "sg13g2_tiehi",
         "sg13g2_decap_4", "sg13g2_decap_8"]


def is_decap(subckt):
    devices = [device for device in subckt.devices if device.kind == "mos"]
    return bool(devices) and all(device.drain == device.source != device.gate for device in devices)


def decap_sites(ctx, subckt):
    """Sites of the least decap template whose gates are as long as the kit's, with each device's
    fingers laid end to end as one gate of the same area."""
    from ubrik.templates import decap_gate

    lengths = {to_grid(device.l * 1e6) * device.ng * device.m for device in subckt.devices}
    length = max(lengths)
    sites = 1
    while decap_gate(ctx, sites) < length:
        sites += 1
    return sites, f"gate {um(decap_gate(ctx, sites))} um for {um(length)} um"


def within_bands(subckt, bands):
    """The kit cell with every finger narrowed to our device bands, as our own netlists are sized,
    and a note of what was narrowed. A pair over HR_NP's budget gives up width on its pMOS."""
    limits = {"nmos": bands.nmos_height, "pmos": bands.pmos_height}
    widest = {polarity: max((finger_width(device) for device in subckt.devices if device.polarity == polarity),
                            default=0) for polarity in limits}
    limits["nmos"] = min(limits["nmos"], widest["nmos"])
    limits["pmos"] = min(limits["pmos"], widest["pmos"], bands.pair_budget - limits["nmos"])
    devices, notes = [], []
    for device in subckt.devices:
        width = finger_width(device) if device.kind == "mos" else 0
        if device.kind == "mos" and width > limits[device.polarity]:
            narrow = limits[device.polarity]
            notes.append(f"{device.name} {um(width)} to {um(narrow)} um")
            device = replace(device, w=narrow * device.ng * 1e-9)
        devices.append(device)
    trial = replace(subckt, devices=devices)
    check_bands(trial, bands)
    return trial, ("narrowed " + ", ".join(notes)) if notes else ""


def generator_sites(ctx, subckt):
    """Sites that the generator takes for a kit cell, and a note; raises when it can't draw it."""
    from ubrik.euler import place
    from ubrik.logic import logic

    if is_decap(subckt):
        return decap_sites(ctx, subckt)
    note = ""
    if ctx.hardened:
        subckt, note = within_bands(subckt, ctx.bands)
    else:
        check_bands(subckt, ctx.bands)
    cell = logic(ctx, subckt, place(subckt))
    return cell.width // ctx.row.site, note


def kit_sites(path, names, site):
    from ubrik.access import read_macros

    sizes = {macro.name: macro.width for macro in read_macros(path) if macro.name in names}
    for name in names:
        if name not in sizes:
            raise UbrikError(f"{path}: no MACRO {name}")
        if sizes[name] % site:
            raise UbrikError(f"{path}: {name} is {um(sizes[name])} um wide, not a whole number of sites")
    return {name: size // site for name, size in sizes.items()}


def short(error, cdl, name):
    """A generator message without the kit CDL's path and the cell's name in front."""
    text = str(error)
    for prefix in (f"{cdl}:", " ", f"{name}:", " "):
        text = text[len(prefix):] if text.startswith(prefix) else text
    return text


def widths_command(args):
    from ubrik.layout import Context
    from ubrik.netlist import read_subckt

    cdl = Path(args.cdl) if args.cdl else pdk_root() / KIT_CDL
    lef = Path(args.lef) if args.lef else pdk_root() / KIT_LEF
    names = args.cells or CELLS
    contexts = {"kit": Context(hardened=False), "hardened": Context()}
    kit = kit_sites(lef, names, contexts["kit"].row.site)

    rows = []
    for name in names:
        subckt = read_subckt(cdl, name)
        row = [name, str(kit[name])]
        notes = []
        for mode in ("kit", "hardened"):
            try:
                sites, note = generator_sites(contexts[mode], subckt)
                row.append(str(sites))
                if note:
                    notes.append(f"{mode}: {note}")
            except UbrikError as error:
                row.append("none")
                notes.append(f"{mode}: {short(error, cdl, name)}")
        row.append("; ".join(notes))
        rows.append(row)

    header = ["cell", "kit", "generator, kit rules", "generator, hardened", "note"]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header) - 1)]
    print(f"Widths in sites of {um(contexts['kit'].row.site)} um: the kit's from {lef}, the generator's on {cdl}")
    print()
    for row in [header] + rows:
        print("  ".join(value.ljust(width) for value, width in zip(row, widths)) + "  " + row[-1])
    return 0
