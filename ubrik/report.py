"""The ubrik graph command: diffusion graphs, paths and tracks of one subcircuit."""

import json
from dataclasses import dataclass, field

from ubrik.euler import EXPANSION_LIMIT, euler_path, located, place, row_path, row_pseudo_edges
from ubrik.graph import BREAK, BREAK_TEXT, POLARITIES, GraphError, diffusion_graph, row_devices
from ubrik.netlist import read_subckt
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
