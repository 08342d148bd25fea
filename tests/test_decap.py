import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ubrik.characterise import execute, setup
from ubrik.decap import (DATASHEETS, EPSILON_0, Bench, cell_bench, datasheet_value, decaps, gate_areas,
                         large_device, oxide_capacitance, read_table, wiring_capacitance)
from ubrik.errors import UbrikError
from ubrik.rules import ROOT

CASES = Path(__file__).parent / "cases" / "decap"
PAIRS = {"ub_decap_4": "sg13g2_decap_4", "ub_decap_8": "sg13g2_decap_8"}


@pytest.fixture(scope="module")
def typical():
    return setup("tt")


# the decaps and their kit cells

def test_decaps_pair_each_decap_of_the_library_with_its_kit_cell():
    assert decaps() == PAIRS


@pytest.mark.parametrize("case, message", [
    ("no_kit.toml", "ub_decap_8 names no kit cell"),
    ("kit_number.toml", "ub_decap_8 names no kit cell"),
    ("unknown_kit.toml", "ub_decap_8 stands beside nokit_decap_8, which the kit's LEF"),
    ("no_decap.toml", "no cell is drawn as a decap"),
])
def test_decaps_fail_without_a_known_kit_cell(case, message):
    with pytest.raises(UbrikError, match=message):
        decaps(CASES / case)


def test_make_decap_extracts_every_kit_cell():
    recipe = re.search(r"^decap:.*\n((?:\t.*\n)+)", (ROOT / "Makefile").read_text(), re.M)
    assert recipe, "no decap target in the Makefile"
    extract = [line.split() for line in recipe.group(1).splitlines() if "signoff extract" in line]
    assert len(extract) == 1
    assert sorted(extract[0][3:]) == sorted(set(decaps().values()))


# drawn gate areas

def _gds(path, shapes, name="cap"):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_gate_areas_split_by_the_well(tmp_path):
    gds = _gds(tmp_path / "cap.gds", [
        ((1, 0), (0, 0, 2.0, 0.5)), ((5, 0), (0.5, -0.2, 1.3, 0.7)),     # nMOS 0.8 by 0.5
        ((1, 0), (0, 2.0, 2.0, 3.24)), ((5, 0), (0.5, 1.8, 1.3, 3.4)),   # pMOS 0.8 by 1.24
        ((31, 0), (-0.3, 1.75, 2.3, 4.0))])
    areas = gate_areas(gds, "cap")
    assert areas["nmos"] == pytest.approx(0.40, abs=1e-9)
    assert areas["pmos"] == pytest.approx(0.992, abs=1e-9)


def test_gate_areas_fail_on_a_missing_cell_no_gate_or_garbled_file(tmp_path):
    gds = _gds(tmp_path / "cap.gds", [((1, 0), (0, 0, 1, 1))])
    with pytest.raises(UbrikError, match="no cell other"):
        gate_areas(gds, "other")
    with pytest.raises(UbrikError, match="has no gate"):
        gate_areas(gds, "cap")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(UbrikError, match="can't read the GDS"):
        gate_areas(garbled, "cap")


# extracted wiring

def test_wiring_capacitance_sums_rail_to_rail_capacitors():
    assert wiring_capacitance(CASES / "two_caps.spice", "decap") == pytest.approx(1.5)


@pytest.mark.parametrize("case, message", [
    ("inner_net.spice", "not between VDD and VSS"),
    ("garbled_value.spice", "can't read the capacitance"),
    ("two_caps.spice", "no .subckt absent"),
    ("missing.spice", "can't read the extracted netlist"),
])
def test_wiring_capacitance_fails_on_bad_input(case, message):
    name = "absent" if "absent" in message else "decap"
    with pytest.raises(UbrikError, match=message):
        wiring_capacitance(CASES / case, name)


# oxide capacitance, a hand check from the model card

def test_oxide_capacitance_from_the_model_card():
    # toxo 2.2404 nm (nMOS) and 1.9704 nm (pMOS), epsroxo 3.9, toxo factor 1.04 at ss
    typical, slow = oxide_capacitance("tt"), oxide_capacitance("ss")
    assert typical["nmos"] == pytest.approx(3.9 * 8.8541878128e-12 / 2.2404e-9 * 1e3, rel=1e-9)
    assert typical["nmos"] == pytest.approx(15.41, abs=0.01)
    assert typical["pmos"] == pytest.approx(17.52, abs=0.01)
    assert slow["nmos"] == pytest.approx(typical["nmos"] / 1.04, rel=1e-9)


def test_oxide_capacitance_fails_without_its_corner_or_permittivity(tmp_path):
    with pytest.raises(UbrikError, match="no section mos_xx"):
        oxide_capacitance("xx")
    models = tmp_path / "models.lib"
    models.write_text("+ toxo = '2.2404e-09*sg13g2_lv_nmos_toxo'\n")
    with pytest.raises(UbrikError, match="expected one epsroxo"):
        oxide_capacitance("tt", parameters=models)


# decks against hand values

def test_cell_bench_reads_an_ideal_capacitor_and_resistor(typical, tmp_path):
    # 10 fF and 1.2 Gohm at 1.2 V: 10 fF, and 1 nA at 1.2 V is 1200 pW
    netlist = tmp_path / "ideal.spice"
    netlist.write_text(".subckt ideal VSS VDD\nC1 VDD VSS 10f\nR1 VDD VSS 1.2g\n.ends ideal\n")
    values = execute(cell_bench(typical, "ideal", netlist, tmp_path / "run"))
    assert values["cap"] == pytest.approx(10.0, rel=1e-4)
    assert values["leak"] == pytest.approx(1200.0, rel=1e-4)


def test_large_device_lies_below_its_oxide_capacitance(typical, tmp_path):
    # Poly depletion and the inversion layer's depth keep a large device 20 to 35 % under W L Cox,
    # so a factor of two either way falls outside this band.
    oxide = oxide_capacitance("tt")
    for polarity in ("nmos", "pmos"):
        values = execute(large_device(typical, polarity, tmp_path / polarity))
        ratio = values["cap"] / 100 / oxide[polarity]
        assert 0.6 < ratio < 0.9, (polarity, ratio)
        assert values["leak"] > 0


def test_large_device_figures_scale_with_area(typical, tmp_path):
    # A device four times the area gives about the same figures per um^2, so neither is off by
    # its area. The 10 um nMOS leaks 4 % more per um^2 than the 20 um one, from its gate edges.
    for polarity in ("nmos", "pmos"):
        small = execute(large_device(typical, polarity, tmp_path / f"{polarity}10"))
        big = execute(large_device(typical, polarity, tmp_path / f"{polarity}20", side=20.0))
        assert big["cap"] / 400 == pytest.approx(small["cap"] / 100, rel=0.01), polarity
        assert big["leak"] / 400 == pytest.approx(small["leak"] / 100, rel=0.06), polarity


def test_cell_bench_refuses_a_cell_that_is_no_decap(typical, tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt inv A Y VDD VSS\n.ends inv\n")
    with pytest.raises(UbrikError, match="a decap has VDD and VSS"):
        cell_bench(typical, "inv", netlist, tmp_path / "run")


# the datasheet table

@pytest.mark.parametrize("cell", PAIRS)
def test_committed_datasheet_values_and_their_hand_check(cell):
    rows = {row["corner"]: row for row in read_table(DATASHEETS / f"{cell}_capacitance.rst", f"{cell}-datasheet")}
    assert set(rows) == {"tt", "ss"}
    for corner, row in rows.items():
        value = datasheet_value(cell, corner)
        gates = float(row["nMOS gate um2"]) * float(row["nMOS fF/um2"]) + \
            float(row["pMOS gate um2"]) * float(row["pMOS fF/um2"])
        assert value == pytest.approx(gates + float(row["wiring fF"]), abs=0.01)
        assert 0.6 < value / float(row["W L Cox fF"]) < 0.9


def _kit_table(cell):
    rows = read_table(DATASHEETS / f"{cell}_capacitance.rst", f"{cell}-kit")
    return {(row["cell"], row["corner"]): row for row in rows}


@pytest.mark.parametrize("cell", PAIRS)
def test_committed_kit_table_holds_the_decap_beside_its_kit_cell(cell):
    rows = _kit_table(cell)
    assert sorted(rows) == sorted((name, corner) for name in (cell, PAIRS[cell]) for corner in ("tt", "ss"))
    for row in rows.values():
        assert float(row["C fF"]) / float(row["area um2"]) == pytest.approx(float(row["fF/um2"]), abs=0.002)
        assert float(row["leakage pW"]) / float(row["C fF"]) == pytest.approx(float(row["pW/fF"]), abs=0.01)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_wider_decap_stores_more_per_um2_of_cell(corner):
    # The eight-site decap shares its guard taps among more gate than the six-site one.
    narrow = float(_kit_table("ub_decap_4")[("ub_decap_4", corner)]["fF/um2"])
    wide = float(_kit_table("ub_decap_8")[("ub_decap_8", corner)]["fF/um2"])
    assert wide > narrow


@pytest.mark.parametrize("cell", PAIRS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_decap_leaks_less_per_ff_than_its_kit_cell(cell, corner):
    rows = _kit_table(cell)
    assert float(rows[(cell, corner)]["pW/fF"]) < float(rows[(PAIRS[cell], corner)]["pW/fF"])


@pytest.mark.parametrize("case, corner, message", [
    ("outside_columns.rst", "tt", "outside the columns"),
    ("two_rows.rst", "tt", "2 rows for corner tt"),
    ("two_rows.rst", "ff", "0 rows for corner ff"),
    ("no_table.rst", "tt", "no table named"),
    ("zero.rst", "tt", "datasheet value 0.0 fF"),
    ("missing.rst", "tt", "can't read the datasheet"),
])
def test_datasheet_value_fails_on_bad_tables(case, corner, message):
    with pytest.raises(UbrikError, match=message):
        datasheet_value("ub_decap_4", corner, CASES / case)


# the bench's post script

def _post(tmp_path, log, corner="tt", cell=("ub_decap_4",)):
    folder = tmp_path / "run"
    folder.mkdir()
    if log is not None:
        (folder / "run.log").write_text(log)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "decap_datasheet.py"), *cell], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("cell", PAIRS)
@pytest.mark.parametrize("corner, factor, offset", [("tt", 1.1, "10.000"), ("ss", 0.95, "-5.000")])
def test_post_prints_the_offset_from_the_datasheet(tmp_path, cell, corner, factor, offset):
    expected = datasheet_value(cell, corner)
    done = _post(tmp_path, f"leak_pw = 300\ncap_ff = {expected * factor:.6f}\n", corner, (cell,))
    assert done.returncode == 0, done.stderr
    assert f"datasheet_ff = {expected:g}" in done.stdout
    assert f"cap_vs_datasheet_pct = {offset}" in done.stdout


@pytest.mark.parametrize("cell, message", [
    ((), "usage: decap_datasheet.py CELL"),
    (("ub_decap_4", "ub_decap_8"), "usage: decap_datasheet.py CELL"),
    (("nokit_decap",), "can't read the datasheet"),
])
def test_post_fails_without_one_cell_with_a_datasheet(tmp_path, cell, message):
    done = _post(tmp_path, "cap_ff = 17\n", cell=cell)
    assert done.returncode != 0
    assert message in done.stderr


@pytest.mark.parametrize("log, corner, message", [
    (None, "tt", "can't read the deck's output"),
    ("leak_pw = 300\n", "tt", "0 cap_ff lines"),
    ("cap_ff = 17\ncap_ff = 18\n", "tt", "2 cap_ff lines"),
    ("cap_ff = 1.7e+01x\n", "tt", "can't read cap_ff"),
    ("cap_ff = 17\n", "ff", "0 rows for corner ff"),
])
def test_post_fails_on_bad_input(tmp_path, log, corner, message):
    done = _post(tmp_path, log, corner)
    assert done.returncode != 0
    assert message in done.stderr
