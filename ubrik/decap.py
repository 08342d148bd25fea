"""Decap capacitance from large devices and drawn gate areas, and the decaps beside the kit's."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ubrik.output import check_folder, output_folder, write_files
from ubrik.characterise import EXTRACTED, GDS, check_fresh, deck_text, execute_all, extracted_ports, setup
from ubrik.errors import UbrikError
from ubrik.netlist import parse_value
from ubrik.rules import ROOT, pdk_root, um

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
MOS_PARAMETERS = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
MOS_CORNERS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
DATASHEETS = ROOT / "doc" / "datasheets"

LARGE = 10.0                # um, width and length of the large devices
FREQUENCY = 1e6             # Hz
EPSILON_0 = 8.8541878128e-12
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
ACTIV, GATPOLY, NWELL = (1, 0), (5, 0), (31, 0)


# the decaps and their kit cells

def decaps(path=None, kit_lef=None):
    """Each decap of the library with the kit cell it is measured beside (its entry's kit key)."""
    from ubrik.access import read_macros
    from ubrik.build import LIBRARY, library

    path = Path(path) if path else LIBRARY
    pairs = {name: entry.get("kit") for name, entry in library(path).items() if entry["drawn"] == "decap"}
    if not pairs:
        raise UbrikError(f"{path}: no cell is drawn as a decap")
    for name, kit_cell in pairs.items():
        if not isinstance(kit_cell, str) or not kit_cell:
            raise UbrikError(f'{path}: {name} names no kit cell to be measured beside (kit = "CELL")')

    kit_lef = Path(kit_lef) if kit_lef else pdk_root() / KIT_LEF
    known = {macro.name for macro in read_macros(kit_lef)}
    for name, kit_cell in pairs.items():
        if kit_cell not in known:
            raise UbrikError(f"{path}: {name} stands beside {kit_cell}, which the kit's LEF ({kit_lef}) doesn't hold")
    return pairs


# drawn and extracted figures

def gate_areas(gds, name):
    """Drawn gate area (um^2) of each polarity: Activ under GatPoly, inside NWell for pMOS."""
    import klayout.db as db

    from ubrik.gds import read_gds

    layout = read_gds(gds)
    cell = layout.cell(name)
    if cell is None:
        raise UbrikError(f"{gds}: no cell {name}")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    gates = region(ACTIV) & region(GATPOLY)
    if gates.is_empty():
        raise UbrikError(f"{gds}: {name} has no gate (Activ under GatPoly)")
    well = region(NWELL)
    square = layout.dbu ** 2
    return {"nmos": (gates - well).area() * square, "pmos": (gates & well).area() * square}


def wiring_capacitance(netlist, name, vdd="VDD", vss="VSS"):
    """Sum (fF) of the extracted capacitors between the two rails of one subcircuit."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise UbrikError(f"{netlist}: can't read the extracted netlist ({error.strerror})")
    inside, total, found = False, 0.0, False
    rails = {vdd.upper(), vss.upper()}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4 or {words[1].upper(), words[2].upper()} != rails:
                raise UbrikError(f"{netlist}:{number}: a capacitor that is not between {vdd} and {vss}")
            try:
                total += parse_value(words[3]) * 1e15
            except ValueError:
                raise UbrikError(f"{netlist}:{number}: can't read the capacitance {words[3]!r}")
    if not found:
        raise UbrikError(f"{netlist}: no .subckt {name}")
    return total


def cell_area(lef, name):
    from ubrik.access import read_macros

    for macro in read_macros(lef):
        if macro.name == name:
            if not macro.width or not macro.height:
                raise UbrikError(f"{lef}: MACRO {name} has no SIZE")
            return macro.width * macro.height / 1e6
    raise UbrikError(f"{lef}: no MACRO {name}")


def oxide_capacitance(process, parameters=None, corners=None):
    """Cox (fF/um^2) of each polarity from the models' toxo and epsroxo, with the corner's toxo factor."""
    parameters = Path(parameters) if parameters else pdk_root() / MOS_PARAMETERS
    corners = Path(corners) if corners else pdk_root() / MOS_CORNERS
    try:
        models, table = parameters.read_text(), corners.read_text()
    except OSError as error:
        raise UbrikError(f"{error.filename}: can't read the kit's MOS models ({error.strerror})")

    section = re.search(rf"^\s*\.lib\s+mos_{process}\s*$(.*?)^\s*\.endl", table, re.M | re.S | re.I)
    if not section:
        raise UbrikError(f"{corners}: no section mos_{process}")
    permittivity = {float(value) for value in re.findall(r"\bepsroxo\s*=\s*([0-9.eE+-]+)", models)}
    if len(permittivity) != 1:
        raise UbrikError(f"{parameters}: expected one epsroxo, found {sorted(permittivity) or 'none'}")
    permittivity = permittivity.pop()

    found = {}
    for polarity in DEVICES:
        factor_name = f"sg13g2_lv_{polarity}_toxo"
        thickness = {float(value) for value in
                     re.findall(rf"\btoxo\s*=\s*'([0-9.eE+-]+)\s*\*\s*{factor_name}'", models)}
        factor = re.findall(rf"\.param\s+{factor_name}\s*=\s*([0-9.eE+-]+)", section.group(1))
        if len(thickness) != 1 or len(factor) != 1:
            raise UbrikError(f"{parameters}: can't find one toxo of {polarity} with its factor at {process}")
        tox = thickness.pop() * float(factor[0])
        # F/m^2 to fF/um^2
        found[polarity] = EPSILON_0 * permittivity / tox * 1e3
    return found


# ngspice runs

@dataclass
class Bench:
    title: str
    setup: object
    folder: Path
    body: list
    include: Path = None
    names: tuple = ("leak", "cap")

    def where(self):
        return f"{self.title} at {self.setup.corner.name} (run folder {self.folder})"

    def deck(self):
        # leakage power at the operating point, capacitance from the supply's AC current
        lines = ["op", "let leak = -i(vsup) * v(supply) * 1e12", "echo ubrik leak $&leak",
                 f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                 f"let cap = -imag(i(vsup)) / (2 * pi * {FREQUENCY:g}) * 1e15", "echo ubrik cap $&cap"]
        return deck_text(self.setup, f"ubrik decap study, {self.title}", self.include, self.body, lines)


def large_device(setup_, polarity, folder, side=LARGE):
    """A square capacitor of one polarity, side um wide, biased as in the decap: inverted, gate at the far rail."""
    vdd = setup_.corner.vdd
    size = f"w={side:g}u l={side:g}u"
    if polarity == "nmos":
        body = [f"Vsup supply 0 dc {vdd:g} ac 1", f"Xcap 0 supply 0 0 {DEVICES['nmos']} {size}"]
    else:
        body = [f"Vsup supply 0 dc {vdd:g} ac 1", f"Xcap supply 0 supply supply {DEVICES['pmos']} {size}"]
    return Bench(f"large {polarity}", setup_, Path(folder), body)


def cell_bench(setup_, name, netlist, folder):
    nodes = {"VDD": "supply", "VSS": "0"}
    ports = extracted_ports(netlist, name)
    if sorted(port.upper() for port in ports) != sorted(nodes):
        raise UbrikError(f"{netlist}: {name} has ports {' '.join(ports)}, a decap has VDD and VSS")
    body = [f"Vsup supply 0 dc {setup_.corner.vdd:g} ac 1",
            f"Xdut {' '.join(nodes[port.upper()] for port in ports)} {name}"]
    return Bench(name, setup_, Path(folder), body, include=netlist)


# the study

@dataclass
class Estimate:
    corner: str
    vdd: float
    temp: float
    gate: dict              # um^2 by polarity
    per_area: dict          # fF/um^2 by polarity, from the large devices
    leak_per_area: dict     # pW/um^2 by polarity, leakage power
    oxide: dict             # Cox, fF/um^2 by polarity
    wiring: float           # fF

    @property
    def datasheet(self):
        return sum(self.gate[p] * self.per_area[p] for p in DEVICES) + self.wiring

    @property
    def wlcox(self):
        return sum(self.gate[p] * self.oxide[p] for p in DEVICES)


@dataclass
class Measured:
    cell: str
    corner: str
    cap: float              # fF
    leak: float             # pW, leakage power at the corner's supply
    area: float             # um^2 of the cell

    @property
    def per_area(self):
        return self.cap / self.area

    @property
    def leak_per_cap(self):
        return self.leak / self.cap


def study(corners, jobs=1, out="build/decap", pairs=None):
    """Datasheet estimates and simulated figures of each decap and its kit cell, by decap."""
    pairs = pairs if pairs is not None else decaps()
    netlists, gates, wiring, areas = {}, {}, {}, {}
    for cell, kit_cell in pairs.items():
        gds = GDS / f"{cell}.gds"
        lef = ROOT / "lef" / f"{cell}.lef"
        netlists |= {cell: EXTRACTED / f"{cell}.spice", kit_cell: EXTRACTED / f"{kit_cell}.spice"}
        for path in (gds, lef, netlists[cell], netlists[kit_cell]):
            if not path.exists():
                raise UbrikError(f"{path}: missing (run make extract, and signoff extract signoff/ubrik.toml "
                                 f"{kit_cell})")
        check_fresh(netlists[cell], gds)
        gates[cell] = gate_areas(gds, cell)
        wiring[cell] = wiring_capacitance(netlists[cell], cell)
        areas |= {cell: cell_area(lef, cell), kit_cell: cell_area(pdk_root() / KIT_LEF, kit_cell)}

    # the large devices once a corner, then every decap and kit cell
    plans = []
    cells = list(dict.fromkeys(name for pair in pairs.items() for name in pair))
    for corner in corners:
        chosen = setup(corner)
        folder = Path(out) / corner
        plans.append((chosen, [large_device(chosen, "nmos", folder / "large_nmos"),
                               large_device(chosen, "pmos", folder / "large_pmos"),
                               *(cell_bench(chosen, cell, netlists[cell], folder / cell) for cell in cells)]))
    results = execute_all([bench for _, benches in plans for bench in benches], jobs)

    found = {cell: ([], []) for cell in pairs}
    for chosen, benches in plans:
        values, results = results[:len(benches)], results[len(benches):]
        large = {"nmos": values[0], "pmos": values[1]}
        square = LARGE * LARGE
        for polarity, bench in zip(DEVICES, benches):
            if large[polarity]["cap"] <= 0:
                raise UbrikError(f"{bench.where()}: the large {polarity} has no capacitance "
                                 f"({large[polarity]['cap']:g} fF)")
        simulated = {bench.title: value for bench, value in zip(benches[2:], values[2:])}
        for name, value in simulated.items():
            if value["cap"] <= 0:
                raise UbrikError(f"{name} at {chosen.corner.name}: no capacitance ({value['cap']:g} fF)")

        oxide = oxide_capacitance(chosen.corner.process)
        for cell, kit_cell in pairs.items():
            estimates, measured = found[cell]
            estimates.append(Estimate(chosen.corner.name, chosen.corner.vdd, chosen.corner.temp, gates[cell],
                                      {p: large[p]["cap"] / square for p in DEVICES},
                                      {p: large[p]["leak"] / square for p in DEVICES}, oxide, wiring[cell]))
            measured += [Measured(name, chosen.corner.name, simulated[name]["cap"], simulated[name]["leak"],
                                  areas[name]) for name in (cell, kit_cell)]
    return found


# the datasheet table

DATASHEET_TABLE = "datasheet"
COLUMNS = ("corner", "supply V", "temp C", "nMOS gate um2", "pMOS gate um2", "nMOS fF/um2", "pMOS fF/um2",
           "wiring fF", "datasheet fF", "W L Cox fF", "nMOS pW/um2", "pMOS pW/um2")
KIT_COLUMNS = ("cell", "corner", "C fF", "area um2", "fF/um2", "leakage pW", "pW/fF")


def _simple_table(caption, name, header, rows):
    cells = [list(header)] + [[str(value) for value in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    border = "   " + "  ".join("=" * width for width in widths)
    line = lambda row: ("   " + "  ".join(value.ljust(width) for value, width in zip(row, widths))).rstrip()
    return [f".. table:: {caption}", f"   :name: {name}", "", border, line(cells[0]), border,
            *(line(row) for row in cells[1:]), border, ""]


def render(estimates, measured, cell):
    lines = [f".. Generated by ubrik decap from the kit's models, build/gds/{cell}.gds and the extracted "
             "netlists; do not edit.", ""]
    rows = [(e.corner, f"{e.vdd:g}", f"{e.temp:g}", f"{e.gate['nmos']:.4f}", f"{e.gate['pmos']:.4f}",
             f"{e.per_area['nmos']:.3f}", f"{e.per_area['pmos']:.3f}", f"{e.wiring:.3f}",
             f"{e.datasheet:.2f}", f"{e.wlcox:.2f}", f"{e.leak_per_area['nmos']:.1f}",
             f"{e.leak_per_area['pmos']:.1f}") for e in estimates]
    lines += _simple_table(f"{cell} capacitance between VDD and VSS", f"{cell}-{DATASHEET_TABLE}", COLUMNS, rows)
    rows = [(m.cell, m.corner, f"{m.cap:.2f}", f"{m.area:.3f}", f"{m.per_area:.3f}", f"{m.leak:.1f}",
             f"{m.leak_per_cap:.2f}") for m in measured]
    lines += _simple_table("Decaps simulated between VDD and VSS at the corner's supply", f"{cell}-kit",
                           KIT_COLUMNS, rows)
    return "\n".join(lines)


def read_table(path, name):
    """Rows of the simple table with the given :name:, as dicts keyed by the header."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise UbrikError(f"{path}: can't read the datasheet ({error.strerror})")
    try:
        start = next(number for number, line in enumerate(lines) if line.strip() == f":name: {name}")
    except StopIteration:
        raise UbrikError(f"{path}: no table named {name}")
    borders = [number for number in range(start, len(lines)) if re.fullmatch(r"\s*=+(\s+=+)*\s*", lines[number])]
    if len(borders) < 3:
        raise UbrikError(f"{path}: table {name} is not a complete simple table")
    spans = [match.span() for match in re.finditer(r"=+", lines[borders[0]])]

    def split(number):
        line = lines[number]
        if line[spans[-1][1]:].strip() or any(line[end:next_start].strip() for (_, end), (next_start, _) in
                                                 zip(spans, spans[1:])):
            raise UbrikError(f"{path}:{number + 1}: a value outside the columns of table {name}")
        return [line[start_:end].strip() for start_, end in spans]

    header = split(borders[0] + 1)
    rows = [dict(zip(header, split(number))) for number in range(borders[1] + 1, borders[2])]
    if not rows:
        raise UbrikError(f"{path}: table {name} has no rows")
    return rows


def datasheet_value(cell, corner, path=None):
    """The datasheet capacitance (fF) of a decap at one corner."""
    path = Path(path) if path else DATASHEETS / f"{cell}_capacitance.rst"
    rows = [row for row in read_table(path, f"{cell}-{DATASHEET_TABLE}") if row.get("corner") == corner]
    if len(rows) != 1:
        raise UbrikError(f"{path}: {len(rows)} rows for corner {corner} in the datasheet table")
    try:
        value = float(rows[0]["datasheet fF"])
    except (KeyError, ValueError):
        raise UbrikError(f"{path}: no usable datasheet fF at corner {corner}")
    if not value > 0:
        raise UbrikError(f"{path}: datasheet value {value} fF at corner {corner}")
    return value


def decap_command(args):
    out, runs = check_folder(args.out), check_folder(args.runs)
    pairs = decaps()
    output_folder(out)
    output_folder(runs)
    found = study(args.corner or ["tt", "ss"], args.jobs, runs, pairs)
    pages = {out / f"{cell}_capacitance.rst": render(*found[cell], cell) for cell in pairs}
    write_files(pages)
    for cell, (estimates, measured) in found.items():
        for estimate in estimates:
            print(f"{cell} {estimate.corner}: datasheet {estimate.datasheet:.2f} fF, W L Cox {estimate.wlcox:.2f} fF "
                  f"(ratio {estimate.datasheet / estimate.wlcox:.2f})")
        for item in measured:
            print(f"{item.cell:16} {item.corner}: {item.cap:.2f} fF, {item.per_area:.3f} fF/um2, "
                  f"{item.leak:.1f} pW, {item.leak_per_cap:.2f} pW/fF")
    for path in pages:
        print(f"-> {path}")
    return 0
