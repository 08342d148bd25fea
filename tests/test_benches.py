import json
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


# tie cells: the output level under load

TIES = {"ub_tielo": ("sg13g2_tielo", "L_LO", "VSS"), "ub_tiehi": ("sg13g2_tiehi", "L_HI", "VDD")}
CURRENTS = {"level_100ua_mv": 100e-6, "level_150ua_mv": 150e-6}


def _corners():
    limits = tomllib.loads((ROOT / "signoff" / "ubrik.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


def _tie_stand_in(cell, ohms):
    # the output device as a resistor to its rail
    _, pin, rail = TIES[cell]
    return f".subckt {cell} {pin} VDD VSS\nR1 {pin} {rail} {ohms}\n.ends {cell}"


@pytest.mark.parametrize("cell", TIES)
@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_tie_deck_against_hand_values(tmp_path, cell, vdd):
    # 1 kohm to the rail: 100 mV at 100 uA and 150 mV at 150 uA, at either supply
    figures = _run(tmp_path, _deck(cell), _tie_stand_in(cell, "1k"), vdd)
    assert figures == pytest.approx({"level_100ua_mv": 100.0, "level_150ua_mv": 150.0}, rel=1e-6)


@pytest.mark.parametrize("cell", TIES)
def test_tie_deck_reads_a_lost_level(tmp_path, cell):
    # 10 kohm can't carry 150 uA inside the supply, and the deck must show it rather than stop
    figures = _run(tmp_path, _deck(cell), _tie_stand_in(cell, "10k"))
    assert figures == pytest.approx({"level_100ua_mv": 1000.0, "level_150ua_mv": 1500.0}, rel=1e-6)


@pytest.mark.parametrize("cell", TIES)
def test_tie_deck_needs_its_own_cell(tmp_path, cell):
    others = "\n".join(_tie_stand_in(other, "1k") for other in TIES if other != cell)
    lines = (ROOT / "benches" / _deck(cell)).read_text().splitlines()
    (tmp_path / "run.sp").write_text("\n".join([lines[0], ".param vdd=1.2", others] + lines[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, HOME=str(tmp_path)))
    pin = TIES[cell][1].lower()
    assert done.returncode != 0 and f"unknown subckt: xdut {pin} vdd 0 {cell}" in done.stdout + done.stderr
    assert not FIGURE.findall(done.stdout)


def _tie_rows(cell):
    config = tomllib.loads((ROOT / "signoff" / "ubrik.toml").read_text())
    benches = [bench for bench in config.get("bench", []) if bench.get("deck") == f"benches/{_deck(cell)}"]
    assert len(benches) == 1, f"{cell}: {len(benches)} [[bench]] entries run benches/{_deck(cell)}"
    name = benches[0]["name"]
    return [row for row in config.get("spec", []) if row.get("figure", "").startswith(f"{name}.")], name


# The kit's level differs by corner, so every current has a row of its own at each corner.
@pytest.mark.parametrize("cell", TIES)
def test_tie_rows_bind_their_cell_at_each_corner(cell):
    rows, bench = _tie_rows(cell)
    found = sorted((row["figure"], tuple(row.get("corners", ()))) for row in rows)
    assert found == sorted((f"{bench}.{figure}", (corner,)) for figure in CURRENTS for corner in _corners())
    for row in rows:
        assert row["cell"] == cell and row["unit"] == "mV" and row.get("reason")
        assert row["max"] > 0 and "min" not in row and not row.get("stretch")


def _extract(cells, folder, config):
    done = subprocess.run(["signoff", "extract", config, *cells, "--to", str(folder / "extracted"),
                           "--out", str(folder / "extract")],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]


def _levels(folder, cells, library, decks):
    """Every bench figure by cell, corner and name, from signoff sim on the netlists extracted into folder."""
    text = ['include = "signoff/ubrik.limits.toml"', f'name = "{folder.name}"', "", "[library]",
            f"cells = {json.dumps(list(cells))}", *(f"{key} = {json.dumps(value)}" for key, value in library.items()),
            f'extracted = "{folder}/extracted/{{cell}}.spice"']
    for cell, deck in decks.items():
        text += ["", "[[bench]]", f'name = "{cell}"', f'deck = "{deck}"']
    config = folder / "levels.toml"
    config.write_text("\n".join(text) + "\n")
    done = subprocess.run(["signoff", "sim", str(config), *decks, "--out", str(folder / "sim")],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    levels = {}
    for cell in decks:
        for corner in _corners():
            log = folder / "sim" / "spec" / cell / corner / "run.log"
            figures = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
            assert sorted(figures) == sorted(CURRENTS), f"{log}: {figures}"
            levels[cell, corner] = figures
    return levels


@pytest.fixture(scope="module")
def kit_levels(tmp_path_factory):
    # The same decks as signoff runs them, pointed at the kit's extracted tie cells.
    folder = tmp_path_factory.mktemp("kit_ties")
    kits = [kit for kit, _, _ in TIES.values()]
    _extract(kits, folder, "signoff/kit.toml")
    decks = {}
    for cell, (kit, _, _) in TIES.items():
        text, count = re.subn(rf"^(Xdut .*) {cell}$", rf"\1 {kit}", (ROOT / "benches" / _deck(cell)).read_text(),
                              flags=re.M)
        assert count == 1
        decks[kit] = folder / f"{kit}.sp"
        decks[kit].write_text(text)
    library = tomllib.loads((ROOT / "signoff" / "kit.toml").read_text())["library"]
    library = {key: library[key] for key in ("schematic", "layout", "lef")}
    return _levels(folder, kits, library, decks)


# Each limit is the kit cell's level at its corner, stated to 0.1 mV and never above it.
@pytest.mark.parametrize("cell", TIES)
def test_tie_limits_are_the_kit_cells_level(cell, kit_levels):
    kit = TIES[cell][0]
    rows, bench = _tie_rows(cell)
    assert rows
    for row in rows:
        (corner,) = row["corners"]
        level = kit_levels[kit, corner][row["figure"].removeprefix(f"{bench}.")]
        assert level - 0.1 <= row["max"] <= level, f"{row['name']}: {row['max']} against the kit's {level:.3f} mV"
        assert f"{kit}'s {row['max']} mV at {corner}" in row["about"]


# 1 % either side of each row's limit, through a resistor to the rail
@pytest.mark.parametrize("cell", TIES)
@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_tie_deck_around_the_row_limits(tmp_path, cell, factor):
    rows, bench = _tie_rows(cell)
    assert rows
    for row in rows:
        figure = row["figure"].removeprefix(f"{bench}.")
        ohms = factor * row["max"] * 1e-3 / CURRENTS[figure]
        figures = _run(tmp_path, _deck(cell), _tie_stand_in(cell, f"{ohms:.6g}"))
        assert (figures[figure] > row["max"]) == (factor > 1)
        assert figures[figure] == pytest.approx(factor * row["max"], rel=1e-4)


# Review finding B3: our tie cell's extracted layout against its rows, as signoff's spec check
# judges it. The output nMOS of ub_tielo was 0.70 um and missed every row.
@pytest.mark.parametrize("cell", TIES)
def test_tie_holds_the_kit_cells_level(tmp_path, cell):
    _extract([cell], tmp_path, "signoff/ubrik.toml")
    library = tomllib.loads((ROOT / "signoff" / "ubrik.toml").read_text())["library"]
    library = {key: library[key] for key in ("schematic", "layout", "lef")}
    levels = _levels(tmp_path, [cell], library, {cell: ROOT / "benches" / _deck(cell)})
    rows, bench = _tie_rows(cell)
    assert rows
    misses = [f"{row['name']} {level:.1f} mV over {row['max']}" for row in rows
              if (level := levels[cell, row["corners"][0]][row["figure"].removeprefix(f"{bench}.")]) > row["max"]]
    assert not misses
