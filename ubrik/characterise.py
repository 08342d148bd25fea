"""Characterisation of the library's cells in ngspice: delay, slew and energy tables, pin capacitance and leakage."""

import json
import math
import os
import re
import subprocess
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from itertools import combinations, product
from pathlib import Path

from ubrik.build import library, rails, schematic, selected
from ubrik.output import output_folder, write_files
from ubrik.errors import UbrikError
from ubrik.netlist import read_subckt
from ubrik.rules import ROOT, load_toml, pdk_root

LIMITS = ROOT / "signoff" / "ubrik.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
EXTRACTED_KIT = ROOT / "build" / "extracted_kit"
GDS = ROOT / "build" / "gds"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
DIODES = "ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib"
OSDI = ("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi", "ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi")
TEMPLATE = "TIMING_DELAY_7x7ds1"
BOUNDARY = (189, 4)

MAX_STEP = 5e-12            # s
EDGE_STEPS = 20             # time steps at least per input slew
LEAD = 0.1e-9               # s of DC before the first edge
QUIET = 0.05e-9             # s before an edge where the supply current is taken as leakage
SETTLE_BASE = 1e-9          # s after the edge, plus SETTLE_PER_FARAD times the largest load
SETTLE_PER_FARAD = 4e4      # 40 ns per pF, about five time constants of 0.3 pF at ss
SETTLED = 0.02              # share of vdd an output may sit off its rail at the end of a window
DC_LEVEL = 0.1              # share of vdd a DC output may sit off its rail
CAPACITANCE_BIASES = (0, 0.5, 1)    # shares of vdd where a pin without an output is measured
CAPACITANCE_FREQUENCY = 1e6         # Hz

# ngspice prints these when an analysis gives up
NO_CONVERGENCE = ("timestep too small", "no convergence", "singular matrix", "iteration limit reached",
                  "simulation(s) aborted", "doanalyses:")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
END = "ubrik end"
RESULT = re.compile(r"^ubrik (\S+)(?: (.*))?$")


# corner and kit tables

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Grid:
    index_1: tuple          # ns
    index_2: tuple          # pF
    input_threshold: dict   # "rise"/"fall" -> share of vdd
    output_threshold: dict
    slew_lower: dict
    slew_upper: dict


def corner(name, path=None):
    path = Path(path) if path else LIMITS
    table = load_toml(path, "sign-off limits")
    entries = table.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise UbrikError(f"{path}: corner must be an array of tables, [[corner]]")
    for entry in entries:
        if entry.get("name") == name:
            try:
                return Corner(name, str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
            except (KeyError, TypeError, ValueError) as error:
                raise UbrikError(f"{path}: corner {name} lacks a usable {error}")
    raise UbrikError(f"{path}: no corner named {name}")


def kit_grid(path=None):
    """Index values and thresholds of the kit's Liberty, read with our own Liberty reader."""
    from ubrik.liberty import numbers, read_liberty

    path = Path(path) if path else pdk_root() / KIT_LIBERTY
    library = read_liberty(path)
    template = library.one("lu_table_template", TEMPLATE)
    if template is None:
        raise UbrikError(f"{path}: no lu_table_template {TEMPLATE}")
    indices = {}
    for key in ("index_1", "index_2"):
        if key not in template.complex:
            raise UbrikError(f"{path}: template {TEMPLATE} has no {key}")
        indices[key] = tuple(numbers(" ".join(template.complex[key][0])))

    def share(attribute):
        try:
            return float(library.attributes[attribute]) / 100
        except (KeyError, ValueError):
            raise UbrikError(f"{path}: the kit's Liberty has no usable {attribute}") from None

    both = lambda stem: {edge: share(f"{stem}_{edge}") for edge in ("rise", "fall")}
    return Grid(indices["index_1"], indices["index_2"], both("input_threshold_pct"),
                both("output_threshold_pct"), both("slew_lower_threshold_pct"),
                both("slew_upper_threshold_pct"))


def thresholds(grid):
    """The thresholds the tables were measured with, in percent, under Liberty's attribute names."""
    found = {}
    for stem, shares in (("input_threshold_pct", grid.input_threshold), ("output_threshold_pct", grid.output_threshold),
                         ("slew_lower_threshold_pct", grid.slew_lower), ("slew_upper_threshold_pct", grid.slew_upper)):
        for edge in ("fall", "rise"):
            found[f"{stem}_{edge}"] = _sig(shares[edge] * 100)
    return found


def model_section(process, path=None, kind="mos"):
    """The MOS (or with kind "dio", the diode) section of the kit's corner library for a process
    corner, checked against the file."""
    path = Path(path) if path else pdk_root() / (DIODES if kind == "dio" else MODELS)
    try:
        text = path.read_text()
    except OSError as error:
        raise UbrikError(f"{path}: can't read the kit's corner models ({error.strerror})")
    sections = re.findall(r"^\s*\.lib\s+(\S+)", text, re.M | re.I)
    name = f"{kind}_{process}"
    if name not in sections:
        raise UbrikError(f"{path}: no section {name} (it has {', '.join(sections)})")
    return path, name


# switch-level logic

def _diode(device):
    return device.gate in (device.drain, device.source)


def _conducts(device, value):
    gate = value.get(device.gate)
    if gate is None:
        return None
    return gate == (1 if device.polarity == "nmos" else 0)


def _reach(start, devices, fixed):
    """Fixed nets reached from start through the channels of the given devices."""
    links = {}
    for device in devices:
        links.setdefault(device.drain, set()).add(device.source)
        links.setdefault(device.source, set()).add(device.drain)
    seen, found, todo = {start}, set(), [start]
    while todo:
        net = todo.pop()
        for other in links.get(net, ()):
            if other in seen:
                continue
            seen.add(other)
            if other in fixed:
                found.add(other)
            else:
                todo.append(other)
    return found


def switch_levels(subckt, state, vdd="VDD", vss="VSS"):
    """Net levels (0, 1 or None for unknown) of a subcircuit's MOS network at one input state.

    A device whose gate is tied to its own channel (a diode-connected load) is taken as a weak
    pull, which sets a net only where no switched path reaches it. Inner nets start unknown and
    the evaluation repeats until it stops changing, so gates driven from inner nodes settle too.
    """
    devices = [device for device in subckt.devices if device.kind == "mos"]
    fixed = {vdd: 1, vss: 0, **state}
    nets = {terminal for device in devices for terminal in device.terminals[:3]} - set(fixed)
    value = dict(fixed, **{net: None for net in nets})

    for _ in range(2 * len(nets) + 2):
        switched = [device for device in devices if not _diode(device)]
        sure = [device for device in switched if _conducts(device, value) is True]
        maybe = [device for device in switched if _conducts(device, value) is not False]
        weak = maybe + [device for device in devices if _diode(device)]
        update = dict(fixed)
        for net in nets:
            possible = {fixed[source] for source in _reach(net, maybe, fixed)}
            if possible:
                certain = _reach(net, sure, fixed)
                update[net] = possible.pop() if len(possible) == 1 and certain else None
                continue
            pulled = {fixed[source] for source in _reach(net, weak, fixed)}
            update[net] = pulled.pop() if len(pulled) == 1 else None
        if update == value:
            break
        value = update
    return value


def states(inputs):
    """Every input state, the first input as the most significant bit."""
    return [dict(zip(inputs, bits)) for bits in product((0, 1), repeat=len(inputs))]


def when(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def truth_table(subckt, inputs, outputs, vdd="VDD", vss="VSS"):
    table = {output: [] for output in outputs}
    for state in states(inputs):
        levels = switch_levels(subckt, state, vdd, vss)
        for output in outputs:
            if levels.get(output) is None:
                raise UbrikError(f"{subckt.path}: {subckt.name} output {output} has no defined level "
                                 f"at {when(state) or 'its only state'}")
            table[output].append(levels[output])
    return table


# Liberty expressions

def _covers(cube, minterm):
    return all(bit is None or bit == level for bit, level in zip(cube, minterm))


def _cover(count, ones):
    """Smallest sum of products over the minterms in ones (tuples of bits)."""
    cubes = [cube for cube in product((0, 1, None), repeat=count)
             if all(minterm in ones for minterm in product((0, 1), repeat=count) if _covers(cube, minterm))]
    primes = [cube for cube in cubes
              if not any(other != cube and all(o is None or o == c for o, c in zip(other, cube)) for other in cubes)]
    literals = lambda chosen: sum(bit is not None for cube in chosen for bit in cube)
    for size in range(1, len(primes) + 1):
        found = [chosen for chosen in combinations(primes, size)
                 if all(any(_covers(cube, minterm) for cube in chosen) for minterm in ones)]
        if found:
            return min(found, key=literals)
    return ()


def _product(cube, names):
    return "&".join(name if bit else f"!{name}" for name, bit in zip(names, cube) if bit is not None)


def _sum(cubes, names):
    terms = [_product(cube, names) for cube in cubes]
    if len(terms) == 1:
        return terms[0]
    return "|".join(f"({term})" if "&" in term else term for term in terms)


def expression(inputs, values):
    """A Liberty function for a truth table in the order of states(inputs)."""
    if all(values):
        return "1"
    if not any(values):
        return "0"
    minterms = list(product((0, 1), repeat=len(inputs)))
    ones = {minterm for minterm, level in zip(minterms, values) if level}
    zeros = set(minterms) - ones
    direct = _cover(len(inputs), ones)
    inverse = _cover(len(inputs), zeros)
    size = lambda cubes: sum(bit is not None for cube in cubes for bit in cube)
    if size(direct) < size(inverse):
        return _sum(direct, inputs)
    written = _sum(inverse, inputs)
    if re.fullmatch(r"!?\w+", written):
        return written[1:] if written.startswith("!") else f"!{written}"
    return f"!({written})"


def sense(inputs, values, pin):
    """Unateness of an output in one input, with the side states where the output follows it."""
    position = inputs.index(pin)
    rising, falling, sides = False, False, []
    for index, state in enumerate(states(inputs)):
        if state[pin]:
            continue
        after = values[index + (1 << (len(inputs) - 1 - position))]
        if after != values[index]:
            rising |= after > values[index]
            falling |= after < values[index]
            sides.append({name: level for name, level in state.items() if name != pin})
    if rising and falling:
        return "non_unate", sides
    return ("positive_unate" if rising else "negative_unate"), sides


# cells

@dataclass
class Cell:
    name: str
    kind: str
    ports: list             # extracted subcircuit's port order
    inputs: list
    outputs: list
    functions: dict         # output -> truth table
    netlist: Path
    vdd: str
    vss: str
    area: float


def gds_area(path, name=None):
    """Area of the cell's boundary (of the file's only top cell unless a cell is named), in um^2."""
    from ubrik.gds import read_gds

    layout = read_gds(path)
    top = layout.top_cell() if name is None else layout.cell(name)
    if top is None:
        raise UbrikError(f"{path}: no cell {name}")
    layer = layout.find_layer(*BOUNDARY)
    box = top.bbox_per_layer(layer) if layer is not None else None
    if box is None or box.empty():
        box = top.bbox()
    box = box.to_dtype(layout.dbu)
    return round(box.width() * box.height(), 6)


def directions(subckt):
    """Input and output ports, in port order, from the *.PININFO line."""
    inputs = [port for port in subckt.ports if subckt.pininfo.get(port) == "I"]
    outputs = [port for port in subckt.ports if subckt.pininfo.get(port) == "O"]
    return inputs, outputs


def read_cell(name, kind, cdl, extracted, area):
    """A cell's pins and functions from its CDL, and its port order from the extracted netlist."""
    subckt = read_subckt(cdl, name)
    spelled = rails(subckt)
    inputs, outputs = directions(subckt)
    functions = truth_table(subckt, inputs, outputs, spelled["VDD"], spelled["VSS"]) if outputs else {}

    extracted = Path(extracted)
    ports = extracted_ports(extracted, name)
    if sorted(port.upper() for port in ports) != sorted(port.upper() for port in subckt.ports):
        raise UbrikError(f"{extracted}: ports {' '.join(ports)} differ from the schematic's "
                         f"{' '.join(subckt.ports)}")

    if kind == "logic" and not inputs:
        kind = "tie"
    return Cell(name, kind, ports, inputs, outputs, functions, extracted, spelled["VDD"], spelled["VSS"], area)


def extracted_ports(path, name):
    """Port order of a subcircuit in an extracted netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise UbrikError(f"{path}: can't read the extracted netlist ({error.strerror})")
    header = re.search(rf"^\s*\.subckt\s+{re.escape(name)}(?:\s+([^\n]*))?$", text, re.M | re.I)
    if not header:
        raise UbrikError(f"{path}: no .subckt {name}")
    return (header.group(1) or "").split()


def check_fresh(extracted, gds, command="signoff extract signoff/ubrik.toml"):
    """An extracted netlist older than its GDS may belong to an earlier layout."""
    if Path(extracted).stat().st_mtime < Path(gds).stat().st_mtime:
        raise UbrikError(f"{extracted}: older than {gds}, so it may not be the netlist of this layout "
                         f"(run {command})")


def load_cell(name, entry):
    extracted = EXTRACTED / f"{name}.spice"
    gds = GDS / f"{name}.gds"
    for path, how in ((gds, "make"), (extracted, "signoff extract signoff/ubrik.toml")):
        if not path.exists():
            raise UbrikError(f"{path}: missing, so {name} can't be characterised (run {how})")
    check_fresh(extracted, gds)
    # a filler is characterised as a tap: area and leakage, no pins
    kind = "tap" if entry["drawn"] == "fill" else entry["drawn"]
    return read_cell(name, kind, schematic(name), extracted, gds_area(gds))


# the kit's cells, from a sign-off configuration that lists them

def _kit_path(value, name, config, key):
    if not isinstance(value, str) or not value:
        raise UbrikError(f"{config}: library.{key} must name one file")
    text = value.replace("{cell}", name)
    if "$PDK_ROOT" in text:
        text = text.replace("$PDK_ROOT", str(pdk_root()))
    if "$" in text:
        raise UbrikError(f"{config}: library.{key} = {value!r} holds a variable other than $PDK_ROOT")
    path = Path(text)
    return path if path.is_absolute() else ROOT / path


def kit_cells(config):
    """Schematic and layout of each cell that a sign-off configuration lists, from its [library]."""
    config = Path(config)
    table = load_toml(config, "sign-off configuration")
    if "cell" in table:
        raise UbrikError(f"{config}: [[cell]] entries are not read here; give the kit's views in [library]")
    entry = table.get("library")
    names = entry.get("cells") if isinstance(entry, dict) else None
    if not isinstance(names, list) or not names or not all(isinstance(name, str) and name for name in names):
        raise UbrikError(f"{config}: library.cells must list the cells")
    return {name: {"schematic": _kit_path(entry.get("schematic"), name, config, "schematic"),
                   "layout": _kit_path(entry.get("layout"), name, config, "layout")} for name in names}


def load_kit_cell(name, views, extracted, config):
    """A kit cell from the kit's CDL and GDS, on the netlist that `signoff extract CONFIG` wrote."""
    netlist = Path(extracted) / f"{name}.spice"
    extract = f"signoff extract {config} --to {extracted}"
    for path, how in ((views["schematic"], f"check library.schematic in {config}"),
                      (views["layout"], f"check library.layout in {config}"),
                      (netlist, f"run {extract}")):
        if not Path(path).exists():
            raise UbrikError(f"{path}: missing, so {name} can't be characterised ({how})")
    check_fresh(netlist, views["layout"], extract)
    return read_cell(name, "logic", views["schematic"], netlist, gds_area(views["layout"], name))


# decks

@dataclass
class Setup:
    corner: Corner
    grid: Grid
    models: Path
    section: str
    osdi: tuple


def setup(corner_name):
    chosen = corner(corner_name)
    models, section = model_section(chosen.process)
    osdi = tuple(pdk_root() / module for module in OSDI)
    for module in osdi:
        if not module.exists():
            raise UbrikError(f"{module}: the kit's OSDI module is missing")
    return Setup(chosen, kit_grid(), models, section, osdi)


@dataclass
class Run:
    cell: Cell
    setup: Setup
    arc: str                # "A->Y", or "dc" for the leakage run
    folder: Path
    names: list = field(default_factory=list)
    body: list = field(default_factory=list)
    lines: list = field(default_factory=list)
    step: float = 0.0       # s, largest time step of a transient
    spans: tuple = ()       # s, length of the window after each input edge
    output: str = ""
    pin: str = ""
    side: dict = field(default_factory=dict)
    slew: float = 0.0       # ns
    edges: tuple = ()       # output direction after the rising and the falling input edge

    def where(self):
        return f"{self.cell.name} {self.arc} at {self.setup.corner.name} (run folder {self.folder})"

    def deck(self):
        return deck_text(self.setup, f"ubrik characterisation of {self.cell.name}, {self.arc}",
                         self.cell.netlist, self.body, self.lines)


def deck_text(setup_, title, netlist, body, lines):
    """An ngspice deck at the setup's corner: models, the netlist if any, body and control lines."""
    corner = setup_.corner
    head = [f"* {title}, corner {corner.name}",
            f'.lib "{setup_.models}" {setup_.section}',
            *([f'.include "{Path(netlist).resolve()}"'] if netlist else []),
            f".temp {corner.temp:g}",
            ".options nopage"]
    control = [".control", *(f"pre_osdi {module}" for module in setup_.osdi),
               "set num_threads=1", *lines, f"echo {END}", ".endc", ".end"]
    return "\n".join(head + body + control) + "\n"


def _instance(cell, copy, nets):
    """One copy of the cell, its VSS on ground; nets maps the other ports to deck nodes."""
    spelled = {port.upper(): node for port, node in {**nets, cell.vss: "0"}.items()}
    unplaced = [port for port in cell.ports if port.upper() not in spelled]
    if unplaced:
        raise UbrikError(f"{cell.netlist}: port {unplaced[0]} of {cell.name} is neither rail, input nor output")
    return f"X{copy} " + " ".join(spelled[port.upper()] for port in cell.ports) + f" {cell.name}"


def dc_run(cell, setup_, folder):
    """Every input state as its own copy of the cell, each with its own sources, in one operating point."""
    vdd = setup_.corner.vdd
    run = Run(cell, setup_, "dc", Path(folder))
    body = []
    for copy, state in enumerate(states(cell.inputs)):
        nets = {cell.vdd: f"vdd{copy}", **{pin: f"{pin}_{copy}" for pin in cell.inputs + cell.outputs}}
        body.append(f"Vdd{copy} vdd{copy} 0 {vdd:g}")
        body += [f"V{pin}_{copy} {pin}_{copy} 0 {vdd * level:g}" for pin, level in state.items()]
        body.append(_instance(cell, copy, nets))
        run.lines.append(f"echo ubrik leak_{copy} $&i(vdd{copy})")
        run.names.append(f"leak_{copy}")
        for pin in [pin for pin, level in state.items() if level]:
            run.lines.append(f"echo ubrik gate_{pin}_{copy} $&i(V{pin}_{copy})")
            run.names.append(f"gate_{pin}_{copy}")
        for output in cell.outputs:
            run.lines.append(f"echo ubrik level_{output}_{copy} $&v({output}_{copy})")
            run.names.append(f"level_{output}_{copy}")
    run.body = body
    run.lines.insert(0, "op")
    return run


def capacitance_run(cell, setup_, pin, folder):
    """Small-signal capacitance of a pin that drives no output, held at 0, vdd/2 and vdd, each
    bias in its own copy of the cell; the other inputs are held low.

    The kit's dantenna model stalls ngspice's transient (its transit time with the soft
    breakdown cuts the time step without end), so the charge of a swing is taken from these
    three points by Simpson's rule in assemble instead of from an edge.
    """
    vdd = setup_.corner.vdd
    run = Run(cell, setup_, f"{pin} capacitance", Path(folder) / f"{pin}_capacitance", pin=pin)
    others = [name for name in cell.inputs if name != pin]
    body = []
    lines = [f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}"]
    for copy, share in enumerate(CAPACITANCE_BIASES):
        nets = {cell.vdd: f"vdd{copy}", pin: f"in{copy}",
                **{name: f"{name}_{copy}" for name in others + cell.outputs}}
        body += [f"Vdd{copy} vdd{copy} 0 {vdd:g}", f"Vin{copy} in{copy} 0 dc {vdd * share:g} ac 1",
                 *(f"V{name}_{copy} {name}_{copy} 0 0" for name in others), _instance(cell, copy, nets)]
        name = f"cap{copy}"
        lines += [f"let {name} = abs(imag(i(vin{copy}))) / (2 * pi * {CAPACITANCE_FREQUENCY:g})",
                  f"echo ubrik {name} $&{name}"]
        run.names.append(name)
    run.body, run.lines = body, lines
    return run


def arc_run(cell, setup_, output, pin, side, slew_index, folder, step=None):
    """One input slew through pin, side inputs held, a copy of the cell for each load of the grid.

    The input rises and then falls. Each edge is followed by a window long enough for the largest
    load to settle, and the supply and input currents are integrated over that window.
    """
    grid, vdd = setup_.grid, setup_.corner.vdd
    slew = grid.index_1[slew_index]
    ramp = {edge: slew * 1e-9 / (grid.slew_upper[edge] - grid.slew_lower[edge]) for edge in ("rise", "fall")}
    # Twenty steps over the 20-80 % time, the stricter reading of the input edge.
    step = step or min(MAX_STEP, slew * 1e-9 / EDGE_STEPS)
    settle = SETTLE_BASE + SETTLE_PER_FARAD * max(grid.index_2) * 1e-12
    rise_start = LEAD
    fall_start = rise_start + ramp["rise"] + settle
    stop = fall_start + ramp["fall"] + settle

    values = cell.functions[output]
    low = values[states(cell.inputs).index({**side, pin: 0}) if cell.inputs else 0]
    edges = ("rise", "fall") if not low else ("fall", "rise")
    arc = f"{pin}->{output}"
    side_name = "_".join(f"{name}={level}" for name, level in side.items()) or "none"
    run = Run(cell, setup_, arc, Path(folder) / f"{pin}_to_{output}__{side_name}__slew{slew_index}",
              step=step, spans=(ramp["rise"] + settle, ramp["fall"] + settle), output=output, pin=pin,
              side=dict(side), slew=slew, edges=edges)

    body = []
    wave = (f"PWL(0 0 {rise_start:.6e} 0 {rise_start + ramp['rise']:.6e} {vdd:g} "
            f"{fall_start:.6e} {vdd:g} {fall_start + ramp['fall']:.6e} 0)")
    for copy, load in enumerate(grid.index_2):
        nets = {cell.vdd: f"vdd{copy}", pin: f"in{copy}", output: f"out{copy}",
                **{name: f"{name}_{copy}" for name in cell.inputs + cell.outputs if name not in (pin, output)}}
        body.append(f"Vdd{copy} vdd{copy} 0 {vdd:g}")
        body.append(f"Vin{copy} in{copy} 0 {wave}")
        body += [f"V{name}_{copy} {name}_{copy} 0 {vdd * level:g}" for name, level in side.items()]
        body.append(_instance(cell, copy, nets))
        body.append(f"Cload{copy} out{copy} 0 {load:g}p")
    run.body = body

    # The transient runs a few steps past the last window, so that a measure at its end lies inside.
    lines = [f"tran {step:.4e} {stop + 4 * step:.6e} 0 {step:.4e}"]
    windows = ((1, "rise", rise_start, fall_start, edges[0]), (2, "fall", fall_start, stop, edges[1]))
    measures = []
    for copy in range(len(grid.index_2)):
        node, source, supply = f"out{copy}", f"vin{copy}", f"vdd{copy}"
        for number, edge, start, end, result in windows:
            trigger = vdd * grid.input_threshold[edge]
            target = vdd * grid.output_threshold[result]
            lower, upper = vdd * grid.slew_lower[result], vdd * grid.slew_upper[result]
            first, last = (lower, upper) if result == "rise" else (upper, lower)
            measures += [
                (f"delay{number}_{copy}", f"trig v(in{copy}) val={trigger:.6g} td={start:.6e} {edge}=1 "
                                          f"targ v({node}) val={target:.6g} td={start:.6e} {result}=1"),
                (f"slew{number}_{copy}", f"trig v({node}) val={first:.6g} td={start:.6e} {result}=1 "
                                         f"targ v({node}) val={last:.6g} td={start:.6e} {result}=1"),
                (f"supply{number}_{copy}", f"integ i({supply}) from={start:.6e} to={end:.6e}"),
                (f"input{number}_{copy}", f"integ i({source}) from={start:.6e} to={end:.6e}"),
                (f"current{number}_{copy}", f"find i({supply}) at={start - QUIET:.6e}"),
                (f"start{number}_{copy}", f"find v({node}) at={start:.6e}"),
            ]
        measures += [(f"current3_{copy}", f"find i({supply}) at={stop:.6e}"),
                     (f"start3_{copy}", f"find v({node}) at={stop:.6e}")]
    for name, measure in measures:
        lines.append(f"meas tran {name} {measure}")
        lines.append(f"echo ubrik {name} $&{name}")
        run.names.append(name)
    run.lines = lines
    return run


# running ngspice

def check_convergence(text, run):
    lowered = text.lower()
    for marker in NO_CONVERGENCE:
        if marker in lowered:
            line = next(line for line in text.splitlines() if marker in line.lower())
            raise UbrikError(f"{run.where()}: ngspice did not converge ({line.strip()})")


def parse_results(text, run):
    """The 'ubrik NAME VALUE' lines of an ngspice log, all of run.names present and finite."""
    check_convergence(text, run)
    lines = text.splitlines()
    if END not in (line.rstrip() for line in lines):
        raise UbrikError(f"{run.where()}: the ngspice output is truncated (no '{END}' line)")

    values, ended = {}, False
    for number, line in enumerate(lines, 1):
        if not line.startswith("ubrik"):
            continue
        found = RESULT.match(line.rstrip())
        if not found:
            raise UbrikError(f"{run.where()}: garbled result on log line {number}: {line.strip()!r}")
        name, value = found.group(1), (found.group(2) or "").strip()
        if line.rstrip() == END and not ended:
            ended = True
            continue
        if ended or name not in run.names or name in values:
            raise UbrikError(f"{run.where()}: garbled result on log line {number}: {line.strip()!r}")
        if not value:
            raise UbrikError(f"{run.where()}: measurement {name} failed")
        try:
            values[name] = float(value)
        except ValueError:
            raise UbrikError(f"{run.where()}: garbled result on log line {number}: {line.strip()!r}")
        if not math.isfinite(values[name]):
            raise UbrikError(f"{run.where()}: measurement {name} is {value}")

    missing = [name for name in run.names if name not in values]
    if missing:
        raise UbrikError(f"{run.where()}: measurement {missing[0]} missing"
                         + (f" with {len(missing) - 1} more" if len(missing) > 1 else ""))
    errors = [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise UbrikError(f"{run.where()}: ngspice reported {errors[0]!r}")
    return values


def execute(run):
    """Write the run's deck into its own folder, run ngspice there and read the results."""
    run.folder.mkdir(parents=True, exist_ok=True)
    deck = run.folder / "deck.sp"
    log = run.folder / "ngspice.log"
    deck.write_text(run.deck())
    # HOME points into the run folder so that no user .spiceinit takes part.
    environment = dict(os.environ, HOME=str(run.folder.resolve()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run.folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise UbrikError(f"{run.where()}: can't start ngspice ({error.strerror})")
    text = done.stdout + done.stderr
    log.write_text(text)
    check_convergence(text, run)
    if done.returncode != 0:
        tail = " / ".join(line.strip() for line in text.splitlines()[-3:] if line.strip())
        raise UbrikError(f"{run.where()}: ngspice exited with status {done.returncode} ({tail})")
    return parse_results(text, run)


def execute_all(runs, jobs):
    if jobs < 1:
        raise UbrikError(f"--jobs {jobs}: at least one ngspice run must be allowed")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(execute, run) for run in runs]
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            if future in done and future.exception():
                for other in pending:
                    other.cancel()
                raise future.exception()
        return [future.result() for future in futures]


# results

def arc_point(run, values, copy):
    """Delay, slew (ns), internal energy (pJ) and input charge (pC) of both edges at one load."""
    vdd = run.setup.corner.vdd
    load = run.setup.grid.index_2[copy] * 1e-12
    point = {}
    for number, result in ((1, run.edges[0]), (2, run.edges[1])):
        before = values[f"start{number}_{copy}"]
        after = values[f"start{number + 1}_{copy}"]
        if abs(before - (0 if result == "rise" else vdd)) > SETTLED * vdd or \
                abs(after - (vdd if result == "rise" else 0)) > SETTLED * vdd:
            raise UbrikError(f"{run.where()}: output {run.output} at load {load * 1e12:g} pF sits at "
                             f"{before:.3g} V before and {after:.3g} V after the {result} edge, "
                             f"not settled at its rails")
        span = run.spans[number - 1]
        leakage = -(values[f"current{number}_{copy}"] + values[f"current{number + 1}_{copy}"]) / 2 * vdd
        energy = -values[f"supply{number}_{copy}"] * vdd - leakage * span
        # The load's share is taken from its actual swing, so that a tail still settling at the
        # window's end is not counted as internal energy.
        if result == "rise":
            energy -= load * vdd * (after - before)
        point[result] = {"delay": values[f"delay{number}_{copy}"] * 1e9,
                         "slew": values[f"slew{number}_{copy}"] * 1e9,
                         "energy": energy * 1e12,
                         "charge": abs(values[f"input{number}_{copy}"]) * 1e12}
    return point


def arc_points(run, values):
    return [arc_point(run, values, copy) for copy in range(len(run.setup.grid.index_2))]


def _sig(value, digits=6):
    return float(f"{value:.{digits}g}")


def plan(cell, setup_, folder):
    """The cell's runs: one DC run, and one transient for each arc, side state and input slew.
    An antenna cell's pin drives no output, so it gets a run of its own for its capacitance."""
    folder = Path(folder)
    runs = [dc_run(cell, setup_, folder / "dc")]
    if cell.kind == "antenna":
        runs += [capacitance_run(cell, setup_, pin, folder) for pin in cell.inputs]
        models, section = model_section(setup_.corner.process, kind="dio")
        for run in runs:
            run.body.insert(0, f'.lib "{models}" {section}')
    for output in cell.outputs:
        for pin in cell.inputs:
            _, sides = sense(cell.inputs, cell.functions[output], pin)
            runs += [arc_run(cell, setup_, output, pin, side, slew, folder)
                     for side in sides for slew in range(len(setup_.grid.index_1))]
    return runs


def assemble(cell, setup_, runs, results):
    corner, grid = setup_.corner, setup_.grid

    # leakage and DC levels
    dc = results[0]
    leakage = []
    for copy, state in enumerate(states(cell.inputs)):
        for output in cell.outputs:
            level = dc[f"level_{output}_{copy}"]
            expected = cell.functions[output][copy] * corner.vdd
            if abs(level - expected) > DC_LEVEL * corner.vdd:
                raise UbrikError(f"{runs[0].where()}: {output} sits at {level:.3g} V at "
                                 f"{when(state) or 'its only state'}, where the netlist's function "
                                 f"gives {expected:g} V")
        # The inputs held high feed gate leakage into the cell, which counts as its own leakage.
        current = dc[f"leak_{copy}"] + sum(dc[f"gate_{pin}_{copy}"] for pin, level in state.items() if level)
        leakage.append({"when": when(state), "value": _sig(-current * corner.vdd * 1e12)})

    pins = {}
    for port in cell.ports:
        if port in cell.inputs:
            pins[port] = {"direction": "input"}
        elif port in cell.outputs:
            pins[port] = {"direction": "output", "function": expression(cell.inputs, cell.functions[port])}

    # tables, the slowest side state at every point
    check = (min(1, len(grid.index_1) - 1), min(1, len(grid.index_2) - 1))
    arcs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            unate, sides = sense(cell.inputs, cell.functions[output], pin)
            if not sides:
                continue
            tables = {key: [[None] * len(grid.index_2) for _ in grid.index_1] for key in TABLES}
            for run, values in zip(runs[1:], results[1:]):
                if (run.output, run.pin) != (output, pin):
                    continue
                row = grid.index_1.index(run.slew)
                for column, point in enumerate(arc_points(run, values)):
                    for result, figures in point.items():
                        for key, figure in ((f"cell_{result}", "delay"), (f"{result}_transition", "slew"),
                                            (f"{result}_power", "energy")):
                            old = tables[key][row][column]
                            tables[key][row][column] = figures[figure] if old is None else max(old, figures[figure])
                    # pin capacitance at one grid point and the first side state
                    if (row, column) == check and run.side == sides[0] and "capacitance" not in pins[pin]:
                        rise = point[run.edges[0]]["charge"] / corner.vdd
                        fall = point[run.edges[1]]["charge"] / corner.vdd
                        pins[pin].update(capacitance=_sig((rise + fall) / 2), rise_capacitance=_sig(rise),
                                         fall_capacitance=_sig(fall))
            for key, table in tables.items():
                if any(entry is None for line in table for entry in line):
                    raise UbrikError(f"{cell.name} {pin}->{output} at {corner.name}: table {key} is incomplete")
                tables[key] = [[_sig(entry) for entry in line] for line in table]
            arcs.append({"related": pin, "pin": output, "sense": unate, **tables})
    for run, values in zip(runs[1:], results[1:]):
        if run.arc == f"{run.pin} capacitance":
            low, middle, high = (values[f"cap{copy}"] * 1e12 for copy in range(len(CAPACITANCE_BIASES)))
            swing = _sig((low + 4 * middle + high) / 6)
            pins[run.pin].update(capacitance=swing, rise_capacitance=swing, fall_capacitance=swing)
    for pin in cell.inputs:
        if "capacitance" not in pins[pin]:
            raise UbrikError(f"{cell.name} at {corner.name}: input {pin} drives no output, "
                             f"so its capacitance is not measured")

    steps = [run.step for run in runs if run.step]
    return {"cell": cell.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
            "temp": int(corner.temp) if corner.temp == int(corner.temp) else corner.temp,
            "kind": cell.kind, "area": cell.area,
            "index_1": list(grid.index_1), "index_2": list(grid.index_2),
            "thresholds": thresholds(grid),
            "pins": pins, "leakage": leakage,
            "leakage_mean": _sig(sum(entry["value"] for entry in leakage) / len(leakage)),
            "arcs": arcs,
            "timestep_ps": _sig(max(steps) * 1e12) if steps else None,
            "runs": len(runs)}


def characterise(cells, corner_name, jobs, out, kit=None, extracted=None):
    """Our cells, or with kit the cells that the sign-off configuration kit lists, on their extracted netlists."""
    folder = output_folder(Path(out) / corner_name)
    if kit:
        table = kit_cells(kit)
        names = selected(list(cells or []), table, kit)
        loaded = [load_kit_cell(name, table[name], extracted or EXTRACTED_KIT, kit) for name in names]
    else:
        table = library()
        names = selected(list(cells or []), table)
        loaded = [load_cell(name, table[name]) for name in names]
    setup_ = setup(corner_name)

    # every cell's runs share the workers
    plans = [plan(cell, setup_, folder / "runs" / cell.name) for cell in loaded]
    results = execute_all([run for runs in plans for run in runs], jobs)

    records = {}
    for cell, runs in zip(loaded, plans):
        values, results = results[:len(runs)], results[len(runs):]
        records[cell.name] = assemble(cell, setup_, runs, values)
    texts = {folder / f"{name}.json": json.dumps(record, indent=1) + "\n" for name, record in records.items()}
    write_files(texts)
    return records


def characterise_command(args):
    began = time.monotonic()
    if args.extracted and not args.kit:
        raise UbrikError("--extracted names the kit's netlists, so it needs --kit")
    out = args.out or ("build/char_kit" if args.kit else "build/char")
    results = characterise(args.cells, args.corner, args.jobs, out, args.kit, args.extracted)
    for name, record in results.items():
        print(f"{name:16} {record['kind']:6} {record['runs']:3} runs  leakage {record['leakage_mean']:.4g} pW"
              f"  -> {Path(out) / args.corner / (name + '.json')}")
    runs = sum(record["runs"] for record in results.values())
    print(f"{args.corner}: {runs} ngspice runs on {args.jobs} workers in {time.monotonic() - began:.1f} s")
    return 0
