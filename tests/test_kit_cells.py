import json
import os
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from functools import lru_cache
from pathlib import Path

import pytest

from ubrik.cli import main
from ubrik.euler import EXPANSION_LIMIT, SearchLimitError, place
from ubrik.graph import BREAK_TEXT, GraphError
from ubrik.netlist import list_subckts, read_subckt
from ubrik.report import cell_report, report_json, report_text

KIT_CDL = (Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "cdl"
           / "sg13g2_stdcell.cdl")

# Kit cells with a net named X, which was once read as the diffusion break, and mux2_1,
# whose data gates were once placed in different columns in the two rows.
GRAPH_CELLS = ["sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_and2_2", "sg13g2_and3_2", "sg13g2_and4_1",
               "sg13g2_and4_2", "sg13g2_or2_1", "sg13g2_or2_2", "sg13g2_or3_1", "sg13g2_or3_2",
               "sg13g2_or4_2", "sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8",
               "sg13g2_buf_16", "sg13g2_mux2_1", "sg13g2_mux2_2", "sg13g2_a21o_2"]

# Cells whose shared search passes EXPANSION_LIMIT. A change to the search that moves a cell
# in or out of this list must update it.
OVER_LIMIT = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dlhr_1", "sg13g2_dllr_1", "sg13g2_ebufn_8",
              "sg13g2_einvn_8", "sg13g2_sdfbbp_1", "sg13g2_sdfrbpq_1", "sg13g2_sdfrbpq_2", "sg13g2_sdfrbp_2",
              "sg13g2_sdfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_dfrbpq_1"]

# Cells with no MOS transistor at all
NOTHING_TO_PLACE = ["sg13g2_antennanp", "sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8"]


# The kit tests fail rather than skip without the PDK, because CI always has it.
KIT_NAMES = list_subckts(KIT_CDL) if KIT_CDL.is_file() else []


def test_kit_cdl_is_there():
    assert KIT_CDL.is_file(), f"{KIT_CDL} is missing, set PDK_ROOT to the kit"
    assert len(KIT_NAMES) == len(set(KIT_NAMES)) > len(OVER_LIMIT) + len(NOTHING_TO_PLACE)


def place_timed(name):
    """Placed cell or the error that stopped it, and the seconds the search took."""
    subckt = read_subckt(KIT_CDL, name)
    start = time.perf_counter()
    try:
        cell, error = place(subckt), None
    except (GraphError, SearchLimitError) as stop:
        cell, error = None, stop
    return cell, error, time.perf_counter() - start


@lru_cache(maxsize=None)
def kit_placements():
    """Every kit cell placed once. A cell over the limit takes a minute or more, so we run
    the cells on every core we have, the largest netlists first."""
    subckts = {name: read_subckt(KIT_CDL, name) for name in KIT_NAMES}
    order = sorted(KIT_NAMES, key=lambda name: -len(subckts[name].devices))
    with ProcessPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        results = dict(zip(order, pool.map(place_timed, order)))
    return {name: (subckts[name], *results[name]) for name in KIT_NAMES}


def placed(name):
    return kit_placements()[name]


def printed_rows(text):
    """Printed fields of each row of a graph report, by polarity."""
    rows = {}
    for block in text.split("\n\n")[1:]:
        title, *fields = block.splitlines()
        if title.endswith(" row"):
            rows[title.split()[0]] = {line[2:16].strip(): line[16:] for line in fields}
    return rows


def deepest_overlap(slots):
    spans = {}
    for index, net in enumerate(slots):
        if net is not None:
            spans.setdefault(net, [index, index])[1] = index
    return max((sum(first <= slot <= last for first, last in spans.values() if last > first)
                for slot in range(len(slots))), default=0)


def diffusion_breaks(devices):
    filled = [index for index, device in enumerate(devices) if device is not None]
    if not filled:
        return 0
    inner = devices[filled[0]:filled[-1] + 1]
    return sum(1 for index, device in enumerate(inner) if device is None and inner[index - 1] is not None)


def check_placement(subckt, cell):
    rows = cell.rows

    # every finger once, on its own nets
    for polarity, row in rows.items():
        wanted = {device.name: device.m * device.ng for device in subckt.devices if device.polarity == polarity}
        assert Counter(device.name for device in row.devices if device) == wanted, polarity
        for index, device in enumerate(row.devices):
            if device is not None:
                assert sorted(row.slots[index:index + 2]) == sorted((device.drain, device.source))

    # gates in both rows share columns
    pairs = list(zip(rows["nmos"].devices, rows["pmos"].devices))
    for one, other in pairs:
        if one and other and one.gate != other.gate:
            assert one.drain == one.source and other.drain == other.source, (one.name, other.name)
    count_n = Counter(device.gate for device in rows["nmos"].devices if device)
    count_p = Counter(device.gate for device in rows["pmos"].devices if device)
    both = Counter(one.gate for one, other in pairs if one and other and one.gate == other.gate)
    for gate in count_n | count_p:
        assert both[gate] == min(count_n[gate], count_p[gate]), gate

    # breaks and tracks as printed
    report = cell_report(subckt, cell)
    printed = report_json(report)["rows"]
    text = printed_rows(report_text(report))
    for polarity, row in rows.items():
        if all(device is None for device in row.devices):
            assert text[polarity] == {}
            continue
        gaps = diffusion_breaks(row.devices)
        assert printed[polarity]["gaps"] == row.gaps == gaps
        assert len(printed[polarity]["pseudo_edges"]) == printed[polarity]["path"].count(None) == gaps
        assert text[polarity]["gaps"] == str(gaps)
        assert text[polarity]["path"].split().count(BREAK_TEXT) == gaps
        assert printed[polarity]["tracks"] == len(row.tracks) >= deepest_overlap(row.slots)


@pytest.mark.parametrize("name", KIT_NAMES)
def test_kit_cell_placement(name):
    subckt, cell, error, seconds = placed(name)
    print(f"{name}: {seconds:.2f} s")
    if name in NOTHING_TO_PLACE:
        assert isinstance(error, GraphError)
        assert str(error) == f"{KIT_CDL}:{subckt.line}: {name}: no MOS transistors to place"
        return
    if name in OVER_LIMIT:
        assert isinstance(error, SearchLimitError), f"{name} now finishes, take it off OVER_LIMIT"
        return
    assert error is None, str(error)
    check_placement(subckt, cell)


@pytest.mark.parametrize("pairing", ["thesis", "exact"])
@pytest.mark.parametrize("name", GRAPH_CELLS)
def test_graph_command_on_kit_cells(capsys, name, pairing):
    assert main(["graph", str(KIT_CDL), "--subckt", name, "--pairing", pairing]) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    rows = printed_rows(captured.out)
    assert rows.keys() == {"nmos", "pmos"}
    for fields in rows.values():
        path = fields["path"].split()
        breaks = path.count(BREAK_TEXT)
        assert len(path) % 2 == 1 and all(item.isdigit() for item in path[0::2])
        pairs = [] if fields["pseudo-edges"] == "none" else fields["pseudo-edges"].split()
        assert fields["gaps"] == str(breaks) and len(pairs) == breaks

    assert main(["graph", str(KIT_CDL), "--subckt", name, "--pairing", pairing, "--json"]) == 0
    for row in json.loads(capsys.readouterr().out)["rows"].values():
        assert row["path"].count(None) == row["gaps"] == len(row["pseudo_edges"])
        assert all(isinstance(item, int) for item in row["path"][0::2])


def test_buffer_output_x_is_a_net():
    subckt, cell, error, _ = placed("sg13g2_buf_4")
    assert error is None
    printed = report_json(cell_report(subckt, cell))["rows"]
    for polarity in ("nmos", "pmos"):
        row = printed[polarity]
        assert row["pseudo_edges"] == [] and row["gaps"] == 0
        assert row["renumbered"]["X"] in row["path"][0::2]
        assert set(row["path"][1::2]) == {"net1", "A"}


def test_mux2_keeps_each_data_gate_in_one_column():
    _, cell, error, _ = placed("sg13g2_mux2_1")
    assert error is None
    columns = list(zip(cell.rows["nmos"].devices, cell.rows["pmos"].devices))
    for gate in ("A0", "A1", "S"):
        for one, other in columns:
            if (one and one.gate == gate) or (other and other.gate == gate):
                assert one and other and one.gate == other.gate == gate


def test_cells_over_the_limit_are_the_listed_ones(record_property):
    results = kit_placements()
    over = [name for name, (_, _, error, _) in results.items() if isinstance(error, SearchLimitError)]
    print(f"kit cells over EXPANSION_LIMIT ({EXPANSION_LIMIT}): {' '.join(over) or 'none'}")
    record_property("note", f"kit cells whose shared search passes EXPANSION_LIMIT ({EXPANSION_LIMIT}), "
                            f"not checked by the placement properties: {' '.join(over) or 'none'}")
    for name, (_, _, _, seconds) in sorted(results.items(), key=lambda item: -item[1][3]):
        print(f"  {name:<24}{seconds:8.2f} s")
    assert over == OVER_LIMIT
