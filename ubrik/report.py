"""The ubrik graph and pairing commands: diffusion graphs, paths, pairings and tracks."""

import json
from dataclasses import dataclass, field

from ubrik.euler import (EXPANSION_LIMIT, PAIRINGS, SearchLimitError, euler_path, located, place, row_path,
                         row_pseudo_edges)
from ubrik.graph import BREAK, BREAK_TEXT, POLARITIES, GraphError, diffusion_graph, row_devices, thesis_pairing
from ubrik.netlist import NetlistError, list_subckts, read_subckt
from ubrik.tracks import thesis_tracks


@dataclass
class RowReport:
    polarity: str
    graph: object
    path: list = field(default_factory=list)            # nets, gate labels and BREAK
    pseudo_edges: list = field(default_factory=list)    # net pairs
    gaps: int = 0
    tracks: int = 0
    thesis_tracks: int = 0
    metal_length: int = 0

    @property
    def empty(self):
        return not self.graph.edges

    def number(self, net):
        return self.graph.numbers[net]

    def numbered_path(self, mark=None):
        """Net numbers and gate labels, with mark in place of each diffusion break."""
        return [self.number(item) if index % 2 == 0 else mark if item is BREAK else item
                for index, item in enumerate(self.path)]

    def numbered_pairs(self, pairs):
        return [sorted((self.number(left), self.number(right))) for left, right in pairs]

    def to_json(self):
        degrees = self.graph.degrees()
        return {
            "renumbered": dict(self.graph.numbers),
            "degrees": {str(self.number(net)): degree for net, degree in degrees.items()},
            "odd": [self.number(net) for net in self.graph.odd()],
            "pseudo_edges": self.numbered_pairs(self.pseudo_edges),
            "path": self.numbered_path(),
            "gaps": self.gaps,
            "tracks": self.tracks,
            "metal_length": self.metal_length,
        }


@dataclass
class PairingChoice:
    mode: str
    pseudo_edges: list
    cost: tuple                   # (gaps, tracks, metal length), None when the mode finds no path
    failure: str = ""


@dataclass
class GraphReport:
    name: str
    pairing: str
    shared: bool
    rows: dict
    choices: dict = field(default_factory=dict)          # polarity -> [PairingChoice]


def _from_path(report, result):
    report.path = result.labels()
    report.pseudo_edges = list(result.pseudo_edges)
    report.gaps, report.tracks, report.metal_length = result.cost
    report.thesis_tracks = thesis_tracks(report.path).count


def graph_report(subckt, pairing="thesis", limit=EXPANSION_LIMIT):
    with located(subckt):
        filled = [polarity for polarity in POLARITIES if row_devices(subckt.devices, polarity)]
        # place() checks the pairing name and raises when there is nothing to place
        if len(filled) != 1:
            return cell_report(subckt, place(subckt, pairing, limit), pairing)
        return _single_row_report(subckt, filled[0], pairing, limit)


def cell_report(subckt, cell, pairing="thesis"):
    """Report of a placed cell, with the path, breaks and tracks read back from its rows."""
    rows = {polarity: RowReport(polarity, diffusion_graph(subckt.devices, polarity)) for polarity in POLARITIES}
    shared = all(not row.empty for row in rows.values())
    report = GraphReport(subckt.name, pairing, shared, rows)
    for polarity, row in cell.rows.items():
        entry = rows[polarity]
        entry.path = row_path(row)
        entry.pseudo_edges = row_pseudo_edges(entry.path)
        entry.gaps, entry.tracks, entry.metal_length = row.gaps, len(row.tracks), row.metal_length
        entry.thesis_tracks = thesis_tracks(entry.path).count
    return report


def _single_row_report(subckt, polarity, pairing, limit):
    rows = {name: RowReport(name, diffusion_graph(subckt.devices, name)) for name in POLARITIES}
    report = GraphReport(subckt.name, pairing, False, rows)
    result = euler_path(rows[polarity].graph, pairing, limit)
    _from_path(rows[polarity], result)
    choices = [PairingChoice(pairing, result.pseudo_edges, result.cost)]
    if pairing == "exact":
        # The thesis rule can leave a split graph that the exact pairing joins, so its
        # failure is reported beside the exact choice rather than raised.
        try:
            thesis = euler_path(rows[polarity].graph, "thesis", limit)
            choices.insert(0, PairingChoice("thesis", thesis.pseudo_edges, thesis.cost))
        except GraphError as error:
            choices.insert(0, PairingChoice("thesis", [], None, str(error)))
    report.choices[polarity] = choices
    return report


def report_json(report):
    choices = {}
    for polarity, listed in report.choices.items():
        row = report.rows[polarity]
        choices[polarity] = {}
        for choice in listed:
            if choice.cost is None:
                choices[polarity][choice.mode] = {"failure": choice.failure}
                continue
            gaps, tracks, metal = choice.cost
            choices[polarity][choice.mode] = {"pseudo_edges": row.numbered_pairs(choice.pseudo_edges),
                                              "gaps": gaps, "tracks": tracks, "metal_length": metal}
    return {
        "subckt": report.name,
        "search": "shared" if report.shared else "single-row",
        "pairing": {"mode": report.pairing, "rows": choices},
        "thesis_tracks": {polarity: row.thesis_tracks for polarity, row in report.rows.items()},
        "rows": {polarity: row.to_json() for polarity, row in report.rows.items()},
    }


def _pairs_text(row, pairs):
    return " ".join(f"{left}-{right}" for left, right in row.numbered_pairs(pairs)) or "none"


def report_text(report):
    search = "shared nMOS and pMOS column order" if report.shared else f"single-row Euler path, {report.pairing} pairing"
    lines = [f"{report.name}: {search}"]
    for polarity, row in report.rows.items():
        lines += ["", f"{polarity} row"]
        if row.empty:
            lines.append("  empty")
            continue
        degrees = row.graph.degrees()
        tracks = str(row.tracks)
        if row.thesis_tracks != row.tracks:
            tracks += f" (the thesis track steps give {row.thesis_tracks})"
        fields = [
            ("renumbered", " ".join(f"{net}={number}" for net, number in row.graph.numbers.items())),
            ("degrees", " ".join(f"{row.number(net)}:{degree}" for net, degree in degrees.items())),
            ("odd vertices", " ".join(str(row.number(net)) for net in row.graph.odd()) or "none"),
            ("pseudo-edges", _pairs_text(row, row.pseudo_edges)),
            ("path", " ".join(str(item) for item in row.numbered_path(BREAK_TEXT))),
            ("gaps", str(row.gaps)),
            ("tracks", tracks),
            ("metal length", f"{row.metal_length} gate pitches"),
        ]
        lines += [f"  {label:<14}{value}" for label, value in fields]

    if report.shared and report.pairing == "exact":
        lines += ["", f"The pairing has no effect here because the shared search places the diffusion breaks ({BREAK_TEXT}) itself."]
    for polarity, listed in report.choices.items():
        if len(listed) < 2:
            continue
        row = report.rows[polarity]
        lines += ["", f"pairing choice, {polarity} row"]
        for choice in listed:
            if choice.cost is None:
                lines.append(f"  {choice.mode:<8}{choice.failure}")
                continue
            gaps, tracks, metal = choice.cost
            lines.append(f"  {choice.mode:<8}{_pairs_text(row, choice.pseudo_edges):<14}"
                         f"gaps {gaps}, tracks {tracks}, metal length {metal}")
    return "\n".join(lines)


def graph_command(args):
    subckt = read_subckt(args.cdl, args.subckt)
    report = graph_report(subckt, args.pairing)
    if args.json:
        print(json.dumps(report_json(report), indent=2))
    else:
        print(report_text(report))
    return 0


# ubrik pairing

@dataclass
class PairingRow:
    subckt: str
    polarity: str
    mode: str
    pseudo_edges: str             # as printed, in Step 1 numbers
    cost: tuple = None            # (gaps, tracks, metal length), None on failure
    thesis_tracks: int = 0
    failure: str = ""


@dataclass
class SharedLine:
    subckt: str
    columns: int = 0
    gaps: dict = field(default_factory=dict)
    tracks: int = 0
    thesis_tracks: int = 0
    metal_length: int = 0
    failure: str = ""


@dataclass
class EmptyLine:
    subckt: str


def _numbered_pairs(graph, pairs):
    numbered = sorted(sorted((graph.numbers[left], graph.numbers[right])) for left, right in pairs)
    return " ".join(f"{left}-{right}" for left, right in numbered) or "none"


def _pairing_row(subckt, graph, mode, limit):
    try:
        result = euler_path(graph, mode, limit)
    except (GraphError, SearchLimitError) as error:
        # The thesis rule still names its pseudo-edges when they leave the graph split.
        pairs = _numbered_pairs(graph, thesis_pairing(graph)) if mode == "thesis" else "-"
        failure = str(error).removeprefix(f"{graph.polarity} row: ")
        return PairingRow(subckt.name, graph.polarity, mode, pairs, failure=failure)
    return PairingRow(subckt.name, graph.polarity, mode, _numbered_pairs(graph, result.pseudo_edges),
                      result.cost, thesis_tracks(result.labels()).count)


def _shared_line(subckt, limit):
    try:
        cell = place(subckt, limit=limit)
    except SearchLimitError as error:
        # place() puts the .SUBCKT card in front, which the table already names
        return SharedLine(subckt.name, failure=str(error).removeprefix(f"{subckt.path}:{subckt.line}: "))
    rows = cell.rows.values()
    return SharedLine(subckt.name, cell.columns,
                      {row.polarity: row.gaps for row in rows},
                      sum(len(row.tracks) for row in rows),
                      sum(thesis_tracks(row_path(row)).count for row in rows),
                      sum(row.metal_length for row in rows))


def pairing_study(subckt, limit=EXPANSION_LIMIT):
    """Rows of the pairing table for one subcircuit, then its shared line if it has both rows."""
    with located(subckt):
        filled = [polarity for polarity in POLARITIES if row_devices(subckt.devices, polarity)]
        if not filled:
            return [EmptyLine(subckt.name)]
        lines = []
        for polarity in filled:
            graph = diffusion_graph(subckt.devices, polarity)
            lines += [_pairing_row(subckt, graph, mode, limit) for mode in PAIRINGS]
        if len(filled) == 2:
            lines.append(_shared_line(subckt, limit))
    return lines


def pairing_subckts(paths, names=None):
    """Subcircuits to study, file by file. Every name must be found in at least one file."""
    outlines = [(path, list_subckts(path)) for path in paths]
    if names:
        wanted = {name.lower() for name in names}
        found = {name.lower() for _, listed in outlines for name in listed}
        missing = [name for name in names if name.lower() not in found]
        if missing:
            raise NetlistError(f"subcircuit {', '.join(missing)} not found in {', '.join(map(str, paths))}")
        outlines = [(path, [name for name in listed if name.lower() in wanted]) for path, listed in outlines]
    return [read_subckt(path, name) for path, listed in outlines for name in listed]


PAIRING_HEADING = """\
Pseudo-edges of each row's diffusion graph taken alone, by the thesis's rule and by the exact
search. Nets are numbered as in Step 1, tracks is the left-edge count that the search minimises,
thesis tracks is the count of the thesis's own track steps, and metal is in gate pitches.
A subcircuit with both rows is placed by the shared search, which places its own breaks, so its
per-row figures are the rows taken alone and its shared line is the placed cell."""

PAIRING_COLUMNS = ("subckt", "row", "mode", "pseudo-edges", "gaps", "tracks", "thesis tracks", "metal")


def pairing_text(lines):
    cells = []
    for line in lines:
        if isinstance(line, SharedLine):
            if line.failure:
                text = line.failure
            else:
                gaps = " and ".join(f"{polarity} {count}" for polarity, count in line.gaps.items())
                text = (f"columns {line.columns}, gaps {gaps}, tracks {line.tracks} "
                        f"(thesis steps {line.thesis_tracks}), metal {line.metal_length}")
            cells.append([line.subckt, "shared", text])
        elif isinstance(line, EmptyLine):
            cells.append([line.subckt, "none", "no MOS transistors to place"])
        elif line.cost is None:
            cells.append([line.subckt, line.polarity, line.mode, line.pseudo_edges, line.failure])
        else:
            gaps, tracks, metal = line.cost
            cells.append([line.subckt, line.polarity, line.mode, line.pseudo_edges,
                          str(gaps), str(tracks), str(line.thesis_tracks), str(metal)])

    # The last cell of a line is not padded, so a failure or shared text may run on.
    widths = [len(title) for title in PAIRING_COLUMNS]
    for row in cells:
        for index, text in enumerate(row[:-1]):
            widths[index] = max(widths[index], len(text))

    def joined(row):
        return "  ".join(text.ljust(widths[index]) for index, text in enumerate(row[:-1])) + "  " + row[-1]

    return "\n".join([PAIRING_HEADING, "", joined(list(PAIRING_COLUMNS))] + [joined(row) for row in cells])


def pairing_command(args):
    lines = []
    for subckt in pairing_subckts(args.cdls, args.subckt):
        lines += pairing_study(subckt)
    print(pairing_text(lines))
    return 0
