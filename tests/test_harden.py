import importlib.util
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from ubrik.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "harden"
FAULTS = ROOT / "tests" / "faults"
TAP_ROW = CASES / "tap_row.toml"
RULES = ROOT / "rules" / "hardening.toml"
RULE_NAMES = ["HR_NP", "HR_TAP", "HR_GR"]
WORDS = {"pass", "FAIL", "n/a"}
LIBRARY = ["ub_tap_gr", "ub_decap_4", "ub_spare_nand2", "ub_tielo", "ub_spare_aoi21",
           "ub_filltap_1", "ub_filltap_2", "ub_filltap_4", "ub_spare_nor2", "ub_spare_inv_2", "ub_decap_8",
           "ub_tiehi", "ub_antenna"]


def load(name):
    spec = importlib.util.spec_from_file_location(f"harden_{name}", CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


rows = load("rows")
cells = load("cells")


# running the check

NAMED = re.compile(r"guard taps of (.+) only: ")


class Report:
    """The lines of one run, keyed by rule, and "HR_TAP from CELLS" for the line of --taps-from."""

    def __init__(self, code, out, err):
        self.code, self.out, self.err = code, out, err
        lines = [line for line in out.splitlines() if line.strip()]
        assert len(lines) in (4, 5), out + err
        self.lines = {}
        for line in lines[:-1]:
            rule, _, text = line.split(maxsplit=2)
            named = NAMED.match(text)
            self.lines[f"{rule} from {named.group(1)}" if named else rule] = line
        keys = list(self.lines)
        assert [key for key in keys if " from " not in key] == RULE_NAMES, out
        assert len(keys) == 3 or (keys[2].startswith("HR_TAP from ") and lines[2].startswith("HR_TAP ")), out
        self.status = {name: line.split()[1] for name, line in self.lines.items()}
        assert set(self.status.values()) <= WORDS, out
        self.verdict = lines[-1]

        failed = [name for name in keys if self.status[name] == "FAIL"]
        if failed:
            assert self.verdict == f"harden: FAIL ({', '.join(failed)})" and code == 1, out
        else:
            assert self.verdict == "harden: pass" and code == 0, out

    def passes(self):
        return self.verdict == "harden: pass"

    def figure(self, rule, text):
        return text in self.lines[rule]


def harden(capsys, gds, *options):
    code = main(["harden", str(gds), *options])
    captured = capsys.readouterr()
    return Report(code, captured.out, captured.err)


def refused(capsys, gds, *options):
    code = main(["harden", str(gds), *options])
    captured = capsys.readouterr()
    assert code == 1, captured.out + captured.err
    assert captured.err.startswith("ubrik:") and "internal error" not in captured.err, captured.err
    assert "harden: pass" not in captured.out
    return captured.err


def only_failure(report, rule):
    assert report.status[rule] == "FAIL", report.out
    assert all(status != "FAIL" for other, status in report.status.items() if other != rule), report.out


# cases

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("harden")
    return folder, cells.library(folder)


@pytest.fixture(scope="module")
def nand2(built):
    return built[1][cells.NAND2]


@pytest.fixture(scope="module")
def survivors(built):
    folder = built[0]
    return {case: cells.survivor(folder, case) for case in cells.SURVIVORS}


def patched(patch, files, folder):
    """Copies of the project files in folder, with the fault patch applied there."""
    for name in files:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    result = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return [folder / name for name in files]


def middle_tap(entries):
    inner = [index for index, entry in enumerate(entries[1:-1], 1) if entry == "ub_tap_gr"]
    assert len(inner) == 1, entries
    return inner[0]


def set_gap(entries, old, new):
    gaps = [index for index, entry in enumerate(entries) if isinstance(entry, dict)]
    assert len(gaps) == 1 and entries[gaps[0]]["gap"] == old, entries
    return entries[:gaps[0]] + [{"gap": new}] + entries[gaps[0] + 1:]


@pytest.fixture(scope="module")
def tap_rows(tmp_path_factory):
    """The committed row, the row after the fault patch, and the twin spaced 10 nm closer."""
    folder = tmp_path_factory.mktemp("tap_rows")
    full = rows.read_row(TAP_ROW)[1]
    patched_row = patched(FAULTS / "tap_distance_just_past.patch", ["tests/cases/harden/tap_row.toml"], folder)[0]
    without = rows.read_row(patched_row)[1]
    return {"full": full, "without": without, "twin": set_gap(without, 0.43, 0.42)}


def row_gds(built, entries, name):
    folder = built[0]
    rows.place_row(entries, folder / f"{name}.gds", folder, top=name)
    return folder / f"{name}.gds"


# HR_TAP figures from the cells' own geometry, apart from harden

GRID_NM = 5
NWELL_BOTTOM_NM = 1750
STRIP_NM = 150
GUARD_SPANS_NM = {"substrate": (150, 1420), "nwell": (1990, 3630)}


def geometry(name, sources):
    """Device Activ x spans per well and guard tap x spans per well, in nm from the cell's edge."""
    cell = sources.cell(name)
    layout = cell.layout()
    nm = round(layout.dbu * 1000)

    def layer(number):
        index = layout.find_layer(number, 0)
        return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    height = rows.boundary(cell).height() * 1000
    activ, gate = layer(1), layer(5)
    devices, guards = {"substrate": [], "nwell": []}, {"substrate": [], "nwell": []}
    for piece in activ.interacting(gate).each():
        box = piece.bbox()
        well = "nwell" if box.bottom * nm >= NWELL_BOTTOM_NM else "substrate"
        low, high = GUARD_SPANS_NM[well]
        # distances are horizontal only while every device lies within the guard taps' y span
        assert low <= box.bottom * nm and box.top * nm <= high, (name, box)
        devices[well].append((box.left * nm, box.right * nm))
    strips = db.Region()
    for centre in (0, round(height)):
        strips.insert(db.Box(-10 ** 6, (centre - STRIP_NM) // nm, 10 ** 6, (centre + STRIP_NM) // nm))
    for piece in (activ.not_interacting(gate) - strips).each():
        box = piece.bbox()
        if box.height() * nm < 1000:
            continue
        well = "nwell" if box.bottom * nm >= NWELL_BOTTOM_NM else "substrate"
        assert (box.bottom * nm, box.top * nm) == GUARD_SPANS_NM[well], (name, box)
        guards[well].append((box.left * nm, box.right * nm))
    return devices, guards


def expected_farthest(entries, folder, taps_from=None):
    """The farthest 5 nm grid point of any device Activ from a guard tap of its well, in um."""
    sources = rows.Sources(folder)
    x = 0
    devices, guards = {"substrate": [], "nwell": []}, {"substrate": [], "nwell": []}
    for entry in entries:
        if isinstance(entry, dict):
            # a gap of 0.48 um or more would split the NWell into two stripes
            assert round(entry["gap"] * 1000) < 480
            x += round(entry["gap"] * 1000)
            continue
        cell_devices, cell_guards = geometry(entry, sources)
        for well in devices:
            devices[well] += [(x + left, x + right) for left, right in cell_devices[well]]
            if taps_from is None or entry in taps_from:
                guards[well] += [(x + left, x + right) for left, right in cell_guards[well]]
        x += round(rows.boundary(sources.cell(entry)).width() * 1000)
    farthest = 0
    for well in devices:
        for left, right in devices[well]:
            for point in range(left, right + 1, GRID_NM):
                nearest = min(max(low - point, point - high, 0) for low, high in guards[well])
                farthest = max(farthest, nearest)
    return farthest / 1000


def test_tap_row_figures_from_geometry(built, tap_rows):
    folder = built[0]
    assert expected_farthest(tap_rows["without"], folder) == pytest.approx(10.005, abs=1e-9)
    assert expected_farthest(tap_rows["twin"], folder) == pytest.approx(10.000, abs=1e-9)
    assert expected_farthest(tap_rows["full"], folder) < 10.0


# library cells

@pytest.mark.parametrize("name", LIBRARY)
def test_library_cell_passes(built, capsys, name):
    report = harden(capsys, built[1][name])
    assert report.passes(), report.out


def test_library_list_matches_layout_scripts(built):
    assert sorted(built[1]) == sorted(LIBRARY)


# HR_NP

def test_np_as_drawn_is_exactly_one_micron(capsys, nand2):
    report = harden(capsys, nand2)
    assert report.status["HR_NP"] == "pass" and report.figure("HR_NP", "least 1.000 um"), report.out


@pytest.mark.parametrize("edge, status, least", [(1.18, "pass", "1.000"), (1.185, "FAIL", "0.995")])
def test_np_nmos_top_edge(built, capsys, nand2, edge, status, least):
    report = harden(capsys, cells.np_spacing(nand2, built[0], edge))
    assert report.status["HR_NP"] == status and report.figure("HR_NP", f"least {least} um"), report.out
    assert report.status["HR_TAP"] == "pass" and report.status["HR_GR"] == "pass", report.out


@pytest.mark.parametrize("left, right", [(1.185, 1.19), (1.19, 1.185)])
def test_np_reports_the_least_of_two(built, capsys, nand2, left, right):
    report = harden(capsys, cells.np_pair(nand2, built[0], left, right))
    only_failure(report, "HR_NP")
    assert report.figure("HR_NP", "least 0.990 um"), report.out


def test_np_fault_patch(tmp_path, capsys):
    script = patched(FAULTS / "np_spacing_one_step.patch", ["layout/ub_spare_nand2.tcl"], tmp_path)[0]
    report = harden(capsys, cells.magic(script, tmp_path / "gds"))
    only_failure(report, "HR_NP")
    assert report.figure("HR_NP", "least 0.995 um"), report.out


# HR_GR

@pytest.mark.parametrize("width, status", [(0.295, "FAIL"), (0.30, "pass")])
def test_gr_guard_tap_width(built, capsys, nand2, width, status):
    report = harden(capsys, cells.narrow_ptap(nand2, built[0], width))
    assert report.status["HR_GR"] == status, report.out
    assert report.status["HR_NP"] == "pass" and report.status["HR_TAP"] == "pass", report.out
    if status == "FAIL":
        assert report.figure("HR_GR", "0.295 um"), report.out


@pytest.mark.parametrize("pitch, status", [(0.485, "FAIL"), (0.48, "pass")])
def test_gr_contact_pitch(built, capsys, nand2, pitch, status):
    report = harden(capsys, cells.ntap_pitch(nand2, built[0], pitch))
    assert report.status["HR_GR"] == status, report.out
    assert report.status["HR_NP"] == "pass" and report.status["HR_TAP"] == "pass", report.out
    if status == "FAIL":
        assert report.figure("HR_GR", "pitch 0.485 um"), report.out


@pytest.mark.parametrize("gap, status", [(0.505, "FAIL"), (0.50, "pass")])
def test_gr_edge_gap(built, capsys, nand2, gap, status):
    report = harden(capsys, cells.edge_gap(nand2, built[0], gap))
    assert report.status["HR_GR"] == status, report.out
    assert report.status["HR_NP"] == "pass" and report.status["HR_TAP"] == "pass", report.out
    if status == "FAIL":
        assert report.figure("HR_GR", "0.505 um"), report.out


# The nsc at y 2.54 is the second of four (centres 2.28, 2.62, 2.96, 3.30), so its neighbours
# are 0.68 um apart. The psc at y 1.065 is the last of three, so the contact at 0.805 is left
# 0.615 um from the guard tap's far end at 1.42.
@pytest.mark.parametrize("case, pitch", [("no_nsc", "0.680"), ("no_psc", "0.615")])
def test_gr_review_survivors(capsys, survivors, case, pitch):
    report = harden(capsys, survivors[case])
    only_failure(report, "HR_GR")
    assert report.figure("HR_GR", f"pitch {pitch} um"), report.out


def test_paint_lookup_needs_exactly_one_box():
    text = (cells.LAYOUT / f"{cells.NAND2}.tcl").read_text()
    with pytest.raises(cells.CaseError):
        cells.without_paint(text, "nsc", 0.26, 2.55)
    with pytest.raises(cells.CaseError):
        cells.without_paint(text + "box 0.26um 2.54um 0.42um 2.7um\npaint nsc\n", "nsc", 0.26, 2.54)
    assert len(cells.without_paint(text, "nsc", 0.26, 2.54).splitlines()) == len(text.splitlines()) - 2


@pytest.mark.parametrize("order", [("no_nsc", "no_psc"), ("no_psc", "no_nsc")])
def test_gr_reports_the_largest_excess(built, capsys, survivors, order):
    entries = [f"{cells.NAND2}_{case}" for case in order]
    report = harden(capsys, row_gds(built, entries, "gr_" + "_".join(order)), "--scope", "block")
    assert report.status["HR_GR"] == "FAIL" and report.status["HR_NP"] == "pass", report.out
    assert report.figure("HR_GR", "pitch 0.680 um"), report.out


# HR_TAP on the tap row

def test_tap_row_passes(built, capsys, tap_rows):
    report = harden(capsys, row_gds(built, tap_rows["full"], "tap_row"), "--scope", "block")
    assert report.passes(), report.out
    farthest = expected_farthest(tap_rows["full"], built[0])
    assert report.figure("HR_TAP", f"farthest {farthest:.3f} um"), report.out


def test_tap_row_without_middle_tap_fails(built, capsys, tap_rows):
    report = harden(capsys, row_gds(built, tap_rows["without"], "tap_row_without"), "--scope", "block")
    only_failure(report, "HR_TAP")
    assert report.figure("HR_TAP", "farthest 10.005 um"), report.out


def test_tap_row_twin_at_limit_passes(built, capsys, tap_rows):
    report = harden(capsys, row_gds(built, tap_rows["twin"], "tap_row_twin"), "--scope", "block")
    assert report.passes(), report.out
    assert report.figure("HR_TAP", "farthest 10.000 um"), report.out


def test_fault_patch_takes_out_only_the_middle_tap(tap_rows):
    full = tap_rows["full"]
    index = middle_tap(full)
    assert tap_rows["without"] == full[:index] + full[index + 1:]


@pytest.mark.parametrize("gaps", [(0.43, 0.44), (0.44, 0.43)])
def test_tap_reports_the_farthest_of_two(built, capsys, tap_rows, gaps):
    span = tap_rows["without"][:-2]
    entries = span + [{"gap": gaps[0]}] + span + [{"gap": gaps[1]}, "ub_tap_gr"]
    assert expected_farthest(entries, built[0]) == pytest.approx(10.010, abs=1e-9)
    report = harden(capsys, row_gds(built, entries, "tap_two_spans"), "--scope", "block")
    only_failure(report, "HR_TAP")
    assert report.figure("HR_TAP", "farthest 10.010 um"), report.out


# R1: only guard taps in the named cells count

@pytest.fixture(scope="module")
def guard_row(built, tap_rows):
    cells.guard_only(built[1]["ub_tap_gr"], built[0])
    entries = list(tap_rows["full"])
    entries[middle_tap(entries)] = "guard_only"
    return entries, row_gds(built, entries, "guard_row")


def test_guard_only_counts_by_default(capsys, guard_row):
    report = harden(capsys, guard_row[1], "--scope", "block")
    assert report.passes(), report.out


def test_taps_from_named_cells_only(built, capsys, guard_row):
    entries, gds = guard_row
    farthest = expected_farthest(entries, built[0], taps_from={"ub_tap_gr"})
    assert farthest > 10.0
    report = harden(capsys, gds, "--scope", "block", "--taps-from", "ub_tap_gr")
    only_failure(report, "HR_TAP from ub_tap_gr")
    assert report.figure("HR_TAP from ub_tap_gr", f"farthest {farthest:.3f} um"), report.out
    assert report.status["HR_TAP"] == "pass", report.out
    assert report.verdict == "harden: FAIL (HR_TAP from ub_tap_gr)", report.out


def test_taps_from_both_cells(capsys, guard_row):
    report = harden(capsys, guard_row[1], "--scope", "block", "--taps-from", "ub_tap_gr", "--taps-from", "guard_only")
    assert report.passes(), report.out
    assert report.status["HR_TAP from ub_tap_gr, guard_only"] == "pass", report.out
    assert report.lines["HR_TAP"].split(" at ")[1] == report.lines["HR_TAP from ub_tap_gr, guard_only"].split(" at ")[1]


# inputs that must be refused

def test_missing_gds(tmp_path, capsys):
    refused(capsys, tmp_path / "nothing.gds")


def test_truncated_gds(built, capsys, nand2):
    refused(capsys, cells.truncated(nand2, built[0] / "truncated.gds"))


def test_text_as_gds(tmp_path, capsys):
    path = tmp_path / "text.gds"
    path.write_text("HEADER 600\nthis is not a stream file\n")
    refused(capsys, path)


@pytest.mark.parametrize("layer, label", [(cells.ACTIV, "activ"), (cells.PR_BOUNDARY, "prboundary")])
def test_missing_layer(built, capsys, nand2, layer, label):
    refused(capsys, cells.without_layer(nand2, built[0], layer, label))


def test_missing_cell(capsys, nand2):
    refused(capsys, nand2, "--cell", "ub_nothing")


def test_two_top_cells(built, capsys, nand2):
    gds = cells.two_tops(nand2, built[1]["ub_tap_gr"], built[0] / "two_tops.gds")
    refused(capsys, gds)
    assert harden(capsys, gds, "--cell", cells.NAND2).passes()


@pytest.mark.parametrize("line", ["max_contact_pitch = 0.48", "min = 1.00", "max = 10.0", "max_edge_distance = 0.50"])
def test_rules_without_a_key(tmp_path, capsys, nand2, line):
    text = RULES.read_text()
    assert text.count(f"\n{line}\n") == 1
    rules = tmp_path / "hardening.toml"
    rules.write_text(text.replace(f"\n{line}\n", "\n"))
    tomllib.loads(rules.read_text())
    refused(capsys, nand2, "--rules", str(rules))


# the row script

def test_row_script_places_cells_abutted(built, tmp_path):
    out = tmp_path / "tap_row.gds"
    result = subprocess.run([sys.executable, str(CASES / "rows.py"), str(TAP_ROW), str(out),
                             "--gds-dir", str(built[0])], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert top.name == "tap_row"
    places = sorted((inst.dcplx_trans.disp.x, inst.cell.name) for inst in top.each_inst())
    assert places[0] == (0, "ub_tap_gr") and places[-1] == (pytest.approx(21.55), "ub_tap_gr")
    assert [name for _, name in places] == [entry for entry in rows.read_row(TAP_ROW)[1] if isinstance(entry, str)]


@pytest.mark.parametrize("entries", [["ub_tap_gr", {"gap": 0.432}, "ub_tap_gr"], ["ub_tap_gr", {"gap": -0.48}],
                                     ["ub_nothing"], ["sg13g2_nothing"], [{"width": 0.48}], [3]])
def test_row_script_refuses(built, tmp_path, entries):
    with pytest.raises(rows.RowError):
        rows.place_row(entries, tmp_path / "row.gds", built[0])


def test_taps_from_a_cell_that_is_not_there_is_refused(capsys, nand2, guard_row):
    assert "names no cell" in refused(capsys, nand2, "--taps-from", "ub_tap_gr")
    assert "names no cell" in refused(capsys, guard_row[1], "--scope", "block", "--taps-from", "ub_nothing")


# scope: a row is no cell

scope = load("scope")
taps = load("taps")


@pytest.fixture(scope="module")
def my_row(built):
    return scope.my_row(built[0])


def test_row_in_cell_scope_is_refused(capsys, my_row):
    message = refused(capsys, my_row)
    assert "places other cells" in message and "--scope block" in message, message
    assert "--scope block" in refused(capsys, my_row, "--cell", "my_row")


def test_row_in_block_scope_fails_on_the_kit_copy(capsys, my_row):
    report = harden(capsys, my_row, "--scope", "block")
    assert report.status["HR_NP"] == "FAIL", report.out
    assert report.figure("HR_NP", "least 0.745 um") and report.figure("HR_NP", "in ub_kit_inv_1"), report.out


def test_row_of_library_cells_passes_in_block_scope(built, capsys):
    report = harden(capsys, row_gds(built, ["ub_tap_gr", cells.NAND2, "ub_tap_gr"], "library_row"), "--scope", "block")
    assert report.passes(), report.out
    assert report.figure("HR_NP", f"in {cells.NAND2}"), report.out


def test_kit_cell_is_no_ub_cell(capsys):
    report = harden(capsys, rows.kit_gds(), "--cell", scope.KIT_CELL)
    assert report.status["HR_NP"] == "n/a", report.out
    assert report.figure("HR_NP", f"applies to ub_ cells only, and {scope.KIT_CELL} is not one"), report.out
    assert report.status["HR_GR"] == "n/a", report.out


def test_ub_cell_without_both_diffusions(built, capsys):
    report = harden(capsys, built[1]["ub_tap_gr"])
    assert report.figure("HR_NP", "ub_tap_gr has no N+ Activ outside NWell and no P+ Activ inside NWell"), report.out


# the welltap cell's own guard taps

@pytest.fixture(scope="module")
def tap_cases(tmp_path_factory):
    return taps.all_cases(tmp_path_factory.mktemp("taps"))


def test_tap_passes_with_both_guard_taps(capsys, tap_cases):
    report = harden(capsys, tap_cases["ub_tap_gr"])
    assert report.passes() and report.status["HR_TAP"] == "pass", report.out
    assert report.figure("HR_TAP", "the 2 guard taps of ub_tap_gr (CORE WELLTAP)"), report.out
    assert report.figure("HR_TAP", "ptap at (0.480, 0.785), ntap at (0.480, 2.810)"), report.out


def test_tap_without_a_guard_contact_fails(capsys, tap_cases):
    report = harden(capsys, tap_cases["no_nsc"])
    only_failure(report, "HR_TAP")
    assert report.figure("HR_TAP", "ntap guard tap at (0.480, 2.810): contact pitch 0.680 um"), report.out


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("case, status, figure", [
    ("width295", "FAIL", "width 0.295 um"), ("width300", "pass", None),
    ("reach995", "FAIL", "reach 0.995 um"), ("reach1000", "pass", None),
    ("pitch485", "FAIL", "contact pitch 0.485 um"), ("pitch480", "pass", None)])
def test_tap_guard_limits(capsys, tap_cases, kind, case, status, figure):
    report = harden(capsys, tap_cases[f"{kind}_{case}"])
    assert report.status["HR_TAP"] == status, report.out
    if figure:
        only_failure(report, "HR_TAP")
        assert report.figure("HR_TAP", f"{kind} guard tap at") and report.figure("HR_TAP", figure), report.out
    else:
        assert report.figure("HR_TAP", "the 2 guard taps"), report.out


@pytest.mark.parametrize("kind, well, place", [("ptap", "substrate", "(0.480, 0.875)"),
                                               ("ntap", "NWell", "(0.480, 2.765)")])
def test_tap_without_a_guard_tap_of_one_well(capsys, tap_cases, kind, well, place):
    report = harden(capsys, tap_cases[f"no_{kind}_guard"])
    only_failure(report, "HR_TAP")
    assert report.figure("HR_TAP", f"no {kind} guard tap in its {well} at {place}"), report.out


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_tap_guard_off_its_rail_strip(capsys, tap_cases, kind):
    report = harden(capsys, tap_cases[f"{kind}_lifted"])
    only_failure(report, "HR_TAP")
    assert report.figure("HR_TAP", f"{kind} at"), report.out
    assert report.figure("HR_TAP", "not joined to its rail strip (0.050 um apart)"), report.out


@pytest.mark.parametrize("case, figure", [("width290_pitch485", "ptap guard tap at (0.480, 0.785): width 0.290 um"),
                                          ("width295_pitch490", "contact pitch 0.490 um")])
def test_tap_reports_the_largest_excess(capsys, tap_cases, case, figure):
    report = harden(capsys, tap_cases[case])
    only_failure(report, "HR_TAP")
    assert report.figure("HR_TAP", figure) and report.figure("HR_TAP", "(and 1 more)"), report.out


# the class comes from the cell list

def library_with(tmp_path, name, line):
    text = (ROOT / "cells" / "library.toml").read_text()
    old = f'[{name}]\ndrawn = "tap"\nsites = 2\nclass = "CORE WELLTAP"\n'
    assert text.count(old) == 1
    path = tmp_path / "library.toml"
    path.write_text(text.replace(old, f'[{name}]\ndrawn = "tap"\nsites = 2\n{line}'))
    return path


def test_filltap_class_judges_every_guard_tap_but_needs_none(tmp_path, capsys, tap_cases):
    spacer = library_with(tmp_path, "ub_tap_gr", 'class = "CORE SPACER"\n')
    report = harden(capsys, tap_cases["no_ptap_guard"], "--library", str(spacer))
    assert report.passes(), report.out
    assert report.figure("HR_TAP", "the 1 guard taps of ub_tap_gr (CORE SPACER)"), report.out
    report = harden(capsys, tap_cases["no_nsc"], "--library", str(spacer))
    only_failure(report, "HR_TAP")


def test_tap_without_a_class_is_refused(tmp_path, capsys, tap_cases):
    without = library_with(tmp_path, "ub_tap_gr", "")
    assert "no class" in refused(capsys, tap_cases["ub_tap_gr"], "--library", str(without))


def test_tap_not_in_the_cell_list_is_refused(built, capsys, tap_cases):
    other = cells.renamed(tap_cases["ub_tap_gr"], built[0], "ub_tap_other")
    assert "no cell ub_tap_other" in refused(capsys, other)


@pytest.mark.parametrize("text", [None, "[ub_tap_gr\ndrawn = tap\n", "\xff\xfe"])
def test_unreadable_cell_list_is_refused(tmp_path, capsys, nand2, tap_cases, text):
    path = tmp_path / "library.toml"
    if text is not None:
        path.write_bytes(text.encode("latin-1"))
    for gds in (tap_cases["ub_tap_gr"], nand2):
        message = refused(capsys, gds, "--library", str(path))
        assert str(path) in message and "internal error" not in message, message


# the filltaps in cell scope

@pytest.mark.parametrize("name, places", [("ub_filltap_2", "ptap at (0.480, 0.785), ntap at (0.480, 2.810)"),
                                          ("ub_filltap_4", "ptap at (0.960, 0.785), ntap at (0.960, 2.810)")])
def test_filltap_judges_its_guard_taps(built, capsys, name, places):
    report = harden(capsys, built[1][name])
    assert report.passes() and report.status["HR_TAP"] == "pass", report.out
    assert report.figure("HR_TAP", f"the 2 guard taps of {name} (CORE SPACER)"), report.out
    assert report.figure("HR_TAP", places), report.out


def test_one_site_filltap_has_no_guard_tap(built, capsys):
    report = harden(capsys, built[1]["ub_filltap_1"])
    assert report.passes() and report.status["HR_TAP"] == "n/a", report.out
    assert report.figure("HR_TAP", "ub_filltap_1 (CORE SPACER) draws no guard tap"), report.out


# HR_TAP on the far row, measured from its GDS apart from harden

far_row = load("far_row")
ROW_SPEC = ROOT / "rules" / "row.toml"
SIGNOFF = ROOT / "signoff" / "ubrik.toml"
DISC_POINTS = 720


def hardening_rules():
    return tomllib.loads(RULES.read_text())


def row_layers(gds):
    layout = db.Layout()
    layout.read(str(gds))
    assert abs(layout.dbu - 0.001) < 1e-12, layout.dbu
    top = layout.top_cell()

    def layer(number, datatype=0):
        index = layout.find_layer(number, datatype)
        return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()

    # regions made from a layout keep reading it, so the layout is returned with them
    numbers = {"activ": (1,), "gatpoly": (5,), "cont": (6,), "psd": (14,), "nwell": (31,), "boundary": (189, 4)}
    layers = {name: layer(*pair) for name, pair in numbers.items()}
    return {**layers, "layout": layout}


def guard_taps(layers):
    """(kind, box) of every tie piece that meets the guard-tap definition, in nm."""
    rule = hardening_rules()["guard_tap"]
    tie_half = round(tomllib.loads(ROW_SPEC.read_text())["ties"]["half_height"] * 1000)
    rails = sorted({y for polygon in layers["boundary"].each() for y in (polygon.bbox().bottom, polygon.bbox().top)})
    extent = layers["activ"].bbox()
    band = db.Region()
    for rail in rails:
        band.insert(db.Box(extent.left, rail - tie_half, extent.right, rail + tie_half))
    activ, psd, nwell = layers["activ"], layers["psd"], layers["nwell"]
    found = []
    for kind, tie in (("ptap", (activ & psd) - nwell), ("ntap", (activ - psd) & nwell)):
        for polygon in (tie - band).each():
            box = polygon.bbox()
            starts = [rail + tie_half for rail in rails if box.bottom == rail + tie_half] + \
                     [rail - tie_half for rail in rails if box.top == rail - tie_half]
            if not starts:
                continue
            assert polygon.is_box(), polygon
            centres = sorted(abs(contact.bbox().center().y - starts[0])
                             for contact in layers["cont"].interacting(db.Region(polygon)).each())
            stops = [0, *centres, box.height()]
            pitch = max(later - earlier for earlier, later in zip(stops, stops[1:]))
            if (box.width() >= round(rule["min_width"] * 1000) and box.height() >= round(rule["min_reach"] * 1000)
                    and pitch <= round(rule["max_contact_pitch"] * 1000)):
                found.append((kind, box))
    return found


def disc(radius):
    """A polygon of DISC_POINTS corners on the circle, within 1 nm of it up to a 20 um radius."""
    step = 2 * math.pi / DISC_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISC_POINTS)])


def farthest_nm(devices, guards):
    """Largest distance from a point of devices to the nearest guard, in nm, by bisection on the radius of
    a disc that grows the guards until they cover the devices."""
    if (devices - guards).is_empty():
        return 0
    low, high = 0, round(math.hypot(devices.bbox().width(), devices.bbox().height())) + guards.bbox().width() + \
        guards.bbox().height()
    while high - low > 1:
        middle = (low + high) // 2
        if (devices - guards.minkowski_sum(disc(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high


def measured_farthest(gds, taps_from=None):
    """HR_TAP's farthest distance in um, from the row's own shapes with klayout.db alone.

    Each well is one connected region, an NWell polygon or a piece of the substrate around them,
    and its transistors are measured against the guard taps inside it only. With taps_from, only
    the guard taps within the outline of an instance of those cells count.
    """
    layers = row_layers(gds)
    activ, psd, nwell, gatpoly = layers["activ"], layers["psd"], layers["nwell"].merged(), layers["gatpoly"]
    guards = guard_taps(layers)
    if taps_from is not None:
        layout = layers["layout"]
        index = layout.find_layer(189, 4)
        areas = [instance.bbox_per_layer(index) for instance in layout.top_cell().each_inst()
                 if instance.cell.name in taps_from]
        guards = [(kind, box) for kind, box in guards if any(area.contains(box.p1) and area.contains(box.p2)
                                                              for area in areas)]
    substrate = db.Region(layers["boundary"].bbox().enlarged(db.Vector(1000, 1000))) - nwell
    wells = [("ntap", polygon, ((activ & psd) & nwell).interacting(gatpoly)) for polygon in nwell.each()] + \
            [("ptap", polygon, ((activ - psd) - nwell).interacting(gatpoly)) for polygon in substrate.each()]
    farthest, counted = 0, 0
    for kind, well, transistors in wells:
        held = transistors.inside(db.Region(well))
        if held.is_empty():
            continue
        counted += held.count()
        own = db.Region([box for each, box in guards if each == kind and well.inside(box.center())])
        assert not own.is_empty(), f"no {kind} guard tap in the well of {held.bbox()}"
        farthest = max(farthest, farthest_nm(held, own))
    devices = ((activ - psd) - nwell).interacting(gatpoly) + ((activ & psd) & nwell).interacting(gatpoly)
    assert counted == devices.count()
    return farthest / 1000


def printed_farthest(report):
    match = re.search(r"farthest (\d+\.\d+) um", report.lines["HR_TAP"])
    assert match, report.out
    return float(match.group(1))


@pytest.fixture(scope="module")
def far_rows(built):
    folder = built[0]
    made, middle = far_row.entries(folder)
    written = far_row.write(folder / "far_rows", folder)
    return made, middle, written


def test_far_row_without_filltap_fails(capsys, far_rows):
    gds = far_rows[2]["open"][0]
    report = harden(capsys, gds, "--scope", "block")
    only_failure(report, "HR_TAP")
    limit = hardening_rules()["HR_TAP"]["max"]
    measured = measured_farthest(gds)
    assert measured >= far_row.REACH * limit, measured
    assert abs(printed_farthest(report) - measured) <= 0.005, (report.out, measured)


def test_far_row_with_filltap_passes(capsys, far_rows):
    gds = far_rows[2]["filled"][0]
    report = harden(capsys, gds, "--scope", "block")
    assert report.passes() and report.status["HR_TAP"] == "pass", report.out
    measured = measured_farthest(gds)
    assert measured <= hardening_rules()["HR_TAP"]["max"], measured
    assert abs(printed_farthest(report) - measured) <= 0.005, (report.out, measured)


def test_far_rows_differ_by_the_filltap_alone(far_rows):
    made, middle, written = far_rows
    assert made["filled"] == made["open"][:middle] + [far_row.FILLTAP] + made["open"][middle:]
    assert far_row.FILLTAP not in made["open"] and all(name.startswith("sg13g2_") for name in made["open"][1:-1])
    site = tomllib.loads(ROW_SPEC.read_text())["site"]["width"]
    open_places, filled_places = written["open"][1], written["filled"][1]
    shifted = open_places[:middle] + [(name, x + 4 * site) for name, x in open_places[middle:]]
    assert [name for name, _ in shifted] == [name for name, _ in filled_places if name != far_row.FILLTAP]
    assert [x for _, x in shifted] == pytest.approx([x for name, x in filled_places if name != far_row.FILLTAP])


@pytest.mark.parametrize("case", ["open", "filled"])
def test_far_rows_keep_one_nwell_stripe(far_rows, case):
    layers = row_layers(far_rows[2][case][0])
    assert layers["nwell"].merged().count() == 1


def test_measure_agrees_on_the_tap_row_just_past(built, tap_rows):
    just_past = row_gds(built, tap_rows["without"], "tap_row_measured")
    assert measured_farthest(just_past) == pytest.approx(10.005, abs=0.002)
    assert measured_farthest(row_gds(built, tap_rows["full"], "tap_row_full_measured")) < 10.0


@pytest.mark.parametrize("gaps", [(0.43, 0.44), (0.44, 0.43)])
def test_measure_takes_the_farther_of_two(built, tap_rows, gaps):
    span = tap_rows["without"][:-2]
    entries = span + [{"gap": gaps[0]}] + span + [{"gap": gaps[1]}, "ub_tap_gr"]
    gds = row_gds(built, entries, "tap_two_spans_measured_" + "_".join(str(gap) for gap in gaps))
    assert measured_farthest(gds) == pytest.approx(10.010, abs=0.002)


@pytest.mark.parametrize("case", ["open", "filled"])
def test_far_rows_print_no_fault_string(capsys, far_rows, case):
    faults = tomllib.loads(SIGNOFF.read_text())["fault"]
    says = [fault["says"] for fault in faults if fault.get("command") == "make harden"]
    assert len(says) == 2, says
    report = harden(capsys, far_rows[2][case][0], "--scope", "block")
    assert all(text not in report.out for text in says), report.out


def test_far_row_needs_the_filltap(built, tmp_path):
    shutil.copy(built[1]["ub_tap_gr"], tmp_path / "ub_tap_gr.gds")
    with pytest.raises(far_row.rows.RowError, match="ub_filltap_4"):
        far_row.write(tmp_path / "rows", tmp_path)


@pytest.mark.parametrize("text", ["[HR_TAP]\nname = \"x\"\n", "[HR_TAP\n", None])
def test_far_row_needs_the_tap_limit(built, tmp_path, text):
    rules = tmp_path / "hardening.toml"
    if text is not None:
        rules.write_text(text)
    with pytest.raises(far_row.rows.RowError, match="HR_TAP max"):
        far_row.entries(built[0], rules=rules)


# HR_TAP on blocks of flipped rows

block = load("block")
ROW_HEIGHT_NM = round(tomllib.loads(ROW_SPEC.read_text())["site"]["height"] * 1000)
SMALL_LOGIC = [name for name in block.LOGIC if name != "sg13g2_dfrbp_1"]


def named_farthest(report, cells="ub_tap_gr"):
    match = re.search(r"farthest (\d+\.\d+) um", report.lines[f"HR_TAP from {cells}"])
    assert match, report.out
    return float(match.group(1))


def printed_y(report, key="HR_TAP"):
    match = re.search(r"at \(\d+\.\d+, (\d+\.\d+)\)", report.lines[key])
    assert match, report.out
    return round(float(match.group(1)) * 1000)


@pytest.fixture(scope="module")
def filled_block(built):
    """Four rows with ub_tap_gr at their ends only and filltaps between the kit cells."""
    folder = built[0]
    made = block.block_rows(4, 24.96, 0, folder, logic=SMALL_LOGIC)
    gds = folder / "filled_block.gds"
    rows.place_rows(made, gds, folder, top="filled_block")
    return made, gds


def test_filled_block_is_flipped_and_shares_rails(filled_block):
    made, gds = filled_block
    layers = row_layers(gds)
    top = layers["layout"].top_cell()
    for instance in top.each_inst():
        bottom = instance.bbox_per_layer(layers["layout"].find_layer(189, 4)).bottom
        number, rest = divmod(bottom, ROW_HEIGHT_NM)
        assert rest == 0 and instance.trans.is_mirror() == (number % 2 == 1), (instance.cell.name, bottom)
    assert layers["nwell"].merged().count() == len(made) // 2
    assert {entries[0] for entries in made} == {entries[-1] for entries in made} == {"ub_tap_gr"}
    assert all(entry.startswith(("sg13g2_", "ub_")) for entries in made for entry in entries)


def test_block_passes_with_every_guard_tap_and_fails_on_the_taps_alone(built, capsys, filled_block):
    gds = filled_block[1]
    report = harden(capsys, gds, "--scope", "block", "--taps-from", "ub_tap_gr")
    only_failure(report, "HR_TAP from ub_tap_gr")
    assert report.status["HR_TAP"] == "pass" and report.verdict == "harden: FAIL (HR_TAP from ub_tap_gr)", report.out
    assert abs(printed_farthest(report) - measured_farthest(gds)) <= 0.005, report.out
    assert abs(named_farthest(report) - measured_farthest(gds, {"ub_tap_gr"})) <= 0.005, report.out
    assert named_farthest(report) > hardening_rules()["HR_TAP"]["max"] >= printed_farthest(report)


def test_block_without_taps_from_prints_one_tap_line(capsys, filled_block):
    report = harden(capsys, filled_block[1], "--scope", "block")
    assert report.passes() and list(report.lines) == RULE_NAMES, report.out


def stack(tap_rows, gaps):
    """Four rows of the tap row without its middle tap, the end tap of rows 0-1 after gaps[0] and of rows 2-3
    after gaps[1]. Rows 0 and 1 share an NWell, rows 2 and 3 another, and rows 1 and 2 a substrate stripe."""
    span = tap_rows["without"][:-2]
    return [span + [{"gap": gap}, "ub_tap_gr"] for gap in (gaps[0], gaps[0], gaps[1], gaps[1])]


@pytest.mark.parametrize("gaps", [(0.43, 0.44), (0.44, 0.43)])
def test_block_reports_the_farthest_across_rows_in_both_orders(built, capsys, tap_rows, gaps):
    folder = built[0]
    gds = folder / f"stack_{gaps[0]}_{gaps[1]}.gds"
    rows.place_rows(stack(tap_rows, gaps), gds, folder, top="stack")
    report = harden(capsys, gds, "--scope", "block")
    only_failure(report, "HR_TAP")
    assert report.figure("HR_TAP", "farthest 10.010 um"), report.out
    assert measured_farthest(gds) == pytest.approx(10.010, abs=0.002)
    far_rows_from = 0 if gaps[0] > gaps[1] else 2
    assert far_rows_from * ROW_HEIGHT_NM <= printed_y(report) <= (far_rows_from + 2) * ROW_HEIGHT_NM, report.out


@pytest.mark.parametrize("case", ["filled_block", "stack", "guard_row", "tap_row", "far_row", "far_row_filltap"])
def test_taps_alone_are_never_nearer_than_every_guard_tap(built, capsys, tap_rows, filled_block, guard_row,
                                                          far_rows, case):
    folder = built[0]
    if case == "stack":
        gds = folder / "stack_never_nearer.gds"
        rows.place_rows(stack(tap_rows, (0.43, 0.44)), gds, folder, top="stack")
    else:
        gds = {"filled_block": filled_block[1], "guard_row": guard_row[1],
               "tap_row": row_gds(built, tap_rows["full"], "tap_row_never_nearer"),
               "far_row": far_rows[2]["open"][0], "far_row_filltap": far_rows[2]["filled"][0]}[case]
    report = harden(capsys, gds, "--scope", "block", "--taps-from", "ub_tap_gr")
    assert named_farthest(report) >= printed_farthest(report), report.out


@pytest.mark.parametrize("count, width, distance", [(2, 0.96, 20), (2, 30.5, 20), (0, 24.96, 20), (2, 24.96, 0.48)])
def test_block_script_refuses_a_row_it_cant_fill(built, tmp_path, capsys, count, width, distance):
    assert block.main([str(tmp_path / "block.gds"), "--rows", str(count), "--width", str(width),
                       "--tap-distance", str(distance), "--gds-dir", str(built[0])]) == 1
    assert capsys.readouterr().err.startswith("block: ")
    assert not (tmp_path / "block.gds").exists()


def test_stacked_rows_take_one_height(built, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("tall").shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 960, 2 * ROW_HEIGHT_NM))
    layout.write(str(tmp_path / "tall.gds"))
    shutil.copy(built[1]["ub_tap_gr"], tmp_path / "ub_tap_gr.gds")
    with pytest.raises(rows.RowError, match="high"):
        rows.place_rows([["ub_tap_gr"], ["tall"]], tmp_path / "rows.gds", tmp_path)
    rows.place_row(["ub_tap_gr", "tall"], tmp_path / "row.gds", tmp_path)
