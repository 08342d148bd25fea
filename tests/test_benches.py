import os
import re
import subprocess
import tomllib

import pytest

from ubrik.rules import ROOT

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
TAPS = ["ub_tap_gr", "ub_filltap_1", "ub_filltap_2", "ub_filltap_4"]
DECAPS = {"ub_decap_4": "sg13g2_decap_4", "ub_decap_8": "sg13g2_decap_8"}


def _run(tmp_path, deck, netlist, vdd=1.2):
    # The deck as signoff runs it, with a stand-in netlist of known values in place of the
    # extracted cell.
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    text = "\n".join([lines[0], f".param vdd={vdd}", netlist] + lines[1:]) + "\n"
    path = tmp_path / "run.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, HOME=str(tmp_path)))
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


def test_decap_deck_against_hand_values(tmp_path):
    # 10 fF and 1.2 Gohm at 1.2 V: 10 fF, and 1 nA at 1.2 V is 1200 pW
    netlist = ".subckt ub_decap_4 VDD VSS\nC1 VDD VSS 10f\nR1 VDD VSS 1.2g\n.ends ub_decap_4"
    figures = _run(tmp_path, "decap_4.sp", netlist)
    assert figures["cap_ff"] == pytest.approx(10.0, rel=1e-4)
    assert figures["leak_pw"] == pytest.approx(1200.0, rel=1e-4)


def test_decap_8_deck_against_hand_values(tmp_path):
    # 40 fF and 1.5 Gohm at 1.08 V: 40 fF, and 0.72 nA at 1.08 V is 777.6 pW
    netlist = ".subckt ub_decap_8 VDD VSS\nC1 VDD VSS 40f\nR1 VDD VSS 1.5g\n.ends ub_decap_8"
    figures = _run(tmp_path, "decap_8.sp", netlist, 1.08)
    assert figures["cap_ff"] == pytest.approx(40.0, rel=1e-4)
    assert figures["leak_pw"] == pytest.approx(777.6, rel=1e-4)


def _deck(cell):
    return cell.removeprefix("ub_") + ".sp"


def _decap_rows(cell):
    config = tomllib.loads((ROOT / "signoff" / "ubrik.toml").read_text())
    benches = [bench for bench in config.get("bench", []) if bench.get("deck") == f"benches/{_deck(cell)}"]
    assert len(benches) == 1, f"{cell}: {len(benches)} [[bench]] entries run benches/{_deck(cell)}"
    name = benches[0]["name"]
    rows = {row["figure"].removeprefix(f"{name}."): row for row in config.get("spec", [])
            if row.get("figure", "").startswith(f"{name}.")}
    return benches[0], rows


@pytest.mark.parametrize("cell", DECAPS)
def test_decap_rows_bind_their_cell_and_its_datasheet(cell):
    bench, rows = _decap_rows(cell)
    assert bench["post"].split()[-2:] == ["benches/decap_datasheet.py", cell]
    assert sorted(rows) == ["cap_vs_datasheet_pct", "leak_pw"]
    assert all(row["cell"] == cell and "corners" not in row for row in rows.values())
    assert (rows["cap_vs_datasheet_pct"]["min"], rows["cap_vs_datasheet_pct"]["max"]) == (-10, 10)


def _leakage_at_tt(cell):
    from ubrik.decap import DATASHEETS, read_table

    return {row["cell"]: float(row["leakage pW"]) for row in
            read_table(DATASHEETS / f"{cell}_capacitance.rst", f"{cell}-kit") if row["corner"] == "tt"}


# The leakage limit lies at or below the kit cell's leakage at tt as ubrik decap measures it.
@pytest.mark.parametrize("cell", DECAPS)
def test_decap_leakage_limit_lies_at_or_below_the_kit_cell(cell):
    limit = _decap_rows(cell)[1]["leak_pw"]["max"]
    assert 0 < limit <= _leakage_at_tt(cell)[DECAPS[cell]]


@pytest.mark.parametrize("cell", list(DECAPS))
def test_decap_leaks_no_more_than_its_kit_cell_at_tt(cell):
    leakage = _leakage_at_tt(cell)
    assert leakage[cell] <= leakage[DECAPS[cell]]


def _rail_row(cell):
    config = tomllib.loads((ROOT / "signoff" / "ubrik.toml").read_text())
    benches = [bench["name"] for bench in config.get("bench", []) if bench.get("deck") == f"benches/{_deck(cell)}"]
    figures = {f"{bench}.rail_current_na" for bench in benches}
    rows = [row for row in config.get("spec", []) if row.get("figure") in figures]
    assert len(rows) == 1, f"{cell}: {len(rows)} [[spec]] rows on the current of benches/{_deck(cell)}"
    return rows[0]


@pytest.mark.parametrize("cell", TAPS)
@pytest.mark.parametrize("vdd, ohms, nanoamps", [(1.2, "1.2meg", 1000.0), (1.08, "1.2meg", 900.0)])
def test_tap_deck_shows_a_short_between_the_rails(tmp_path, cell, vdd, ohms, nanoamps):
    netlist = f".subckt {cell} VDD VSS\nR1 VSS VDD {ohms}\n.ends {cell}"
    figures = _run(tmp_path, _deck(cell), netlist, vdd)
    assert figures["rail_current_na"] == pytest.approx(nanoamps, rel=1e-6)


@pytest.mark.parametrize("cell", TAPS)
def test_tap_deck_reads_no_current_without_a_path(tmp_path, cell):
    netlist = f".subckt {cell} VDD VSS\nC1 VDD VSS 0.16f\n.ends {cell}"
    figures = _run(tmp_path, _deck(cell), netlist)
    assert figures["rail_current_na"] < 1e-3


@pytest.mark.parametrize("cell", TAPS)
def test_tap_row_binds_its_own_cell_at_every_corner(cell):
    row = _rail_row(cell)
    assert row["cell"] == cell and row["unit"] == "nA"
    assert "corners" not in row and not row.get("stretch")


# 1 % either side of the row's limit, through a resistor at 1.2 V
@pytest.mark.parametrize("cell", TAPS)
@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_tap_deck_around_the_row_limit(tmp_path, cell, factor):
    limit = _rail_row(cell)["max"]
    ohms = 1.2 / (factor * limit * 1e-9)
    netlist = f".subckt {cell} VDD VSS\nR1 VDD VSS {ohms:.6g}\n.ends {cell}"
    figures = _run(tmp_path, _deck(cell), netlist)
    assert (figures["rail_current_na"] > limit) == (factor > 1)
    assert figures["rail_current_na"] == pytest.approx(factor * limit, rel=1e-4)


# A deck that instantiated a neighbour's cell would measure the wrong one, so each deck is run
# with every other tap defined and must stop at its unknown cell.
@pytest.mark.parametrize("cell", TAPS)
def test_tap_deck_needs_its_own_cell(tmp_path, cell):
    others = "\n".join(f".subckt {other} VDD VSS\nR1 VDD VSS 1meg\n.ends {other}" for other in TAPS if other != cell)
    lines = (ROOT / "benches" / _deck(cell)).read_text().splitlines()
    (tmp_path / "run.sp").write_text("\n".join([lines[0], ".param vdd=1.2", others] + lines[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, HOME=str(tmp_path)))
    assert done.returncode != 0 and f"unknown subckt: xdut vdd 0 {cell}" in done.stdout + done.stderr
    assert not FIGURE.findall(done.stdout)


@pytest.mark.parametrize("cell", DECAPS)
def test_decap_deck_needs_its_own_cell(tmp_path, cell):
    others = "\n".join(f".subckt {other} VDD VSS\nC1 VDD VSS 10f\n.ends {other}" for other in DECAPS if other != cell)
    lines = (ROOT / "benches" / _deck(cell)).read_text().splitlines()
    (tmp_path / "run.sp").write_text("\n".join([lines[0], ".param vdd=1.2", others] + lines[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, HOME=str(tmp_path)))
    assert done.returncode != 0 and f"unknown subckt: xdut vdd 0 {cell}" in done.stdout + done.stderr
    assert not FIGURE.findall(done.stdout)
