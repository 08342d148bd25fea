import os
import re
import subprocess

import klayout.db as db
import pytest

from ubrik.build import generate, library
from ubrik.characterise import assemble, execute_all, plan, read_cell, setup
from ubrik.cli import main
from ubrik.errors import UbrikError
from ubrik.harden import check
from ubrik.layout import Context
from ubrik.lef import write_lef
from ubrik.magic import run_magic, write_tcl
from ubrik.netlist import read_subckt
from ubrik.rules import ROOT, RuleTable, check_devices

CDL = ROOT / "cells" / "ub_antenna" / "ub_antenna.cdl"
TIES = ROOT / "cells" / "ub_antenna" / "ub_antenna_ties.cdl"
ENTRY = {"drawn": "antenna", "sites": 4, "class": "CORE ANTENNACELL"}
ACTIV, PSD, NWELL, CONT, METAL1, DIODE = (1, 0), (14, 0), (31, 0), (6, 0), (8, 0), (99, 31)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# By hand from the row template, the hardening rules and the kit's rule table, in nm: the diode
# starts Act.b (210) past the guard tap (190 + 300) and pSD.c1 + pSD.d (30 + 180) above the VSS
# strip (150), and ends as far inside the ring's top bar (1420 - 300).
DIODE_BOX = (700, 360, 1220, 910)


@pytest.fixture(scope="module")
def ctx():
    return Context()


@pytest.fixture(scope="module")
def built(ctx, tmp_path_factory):
    folder = tmp_path_factory.mktemp("antenna")
    cell = generate("ub_antenna", ENTRY, ctx, CDL)
    script = write_tcl(cell, folder / "ub_antenna.tcl")
    return run_magic(script, folder / "ub_antenna.gds", folder / "magic.log")


def region(layout, layer):
    index = layout.find_layer(*layer)
    return db.Region(layout.top_cell().begin_shapes_rec(index)) if index is not None else db.Region()


def variant(tmp_path, old, new):
    """The cell's schematic with one text replaced, in a folder of its own."""
    folder = tmp_path / "ub_antenna"
    folder.mkdir(exist_ok=True)
    text = CDL.read_text()
    assert old in text
    path = folder / "ub_antenna.cdl"
    path.write_text(text.replace(old, new))
    return path


# the drawn diode

def test_library_entry_is_an_antenna_of_four_sites():
    assert library()["ub_antenna"] == ENTRY


def test_diode_read_back_from_the_gds(built):
    layout = db.Layout()
    layout.read(str(built))
    assert layout.dbu == pytest.approx(0.001)
    marker = region(layout, DIODE).merged()
    assert [polygon.bbox() for polygon in marker.each()] == [db.Box(*DIODE_BOX)]

    # N+ Activ outside the NWell under the marker, with its one contact under pin A's Metal1
    nplus = (region(layout, ACTIV) - region(layout, PSD) - region(layout, NWELL)) & marker
    assert nplus.area() == 520 * 550
    contacts = region(layout, CONT) & marker
    assert contacts.count() == 1
    metal = region(layout, METAL1).merged().interacting(contacts)
    texts = layout.top_cell().shapes(layout.find_layer(8, 25)).each(db.Shapes.STexts)
    spots = {shape.text.string: db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1) for shape in texts}
    labels = [name for name, spot in spots.items() if not metal.interacting(db.Region(spot)).is_empty()]
    assert labels == ["A"]

    # M1.c1 (50 nm) of Metal1 on every side of the contact
    assert (contacts.sized(50) - metal).is_empty()


def test_lef_antenna_area_is_the_drawn_diode(built):
    # 0.52 um by 0.55 um, by hand from the schematic's w and l
    text = write_lef(str(built), "ub_antenna", None, cell_class="CORE ANTENNACELL", directions={"A": "INPUT"},
                     order=["A", "VDD", "VSS"])
    assert "    ANTENNADIFFAREA 0.2860 LAYER Metal1 ;" in text.splitlines()
    assert "ANTENNAGATEAREA" not in text
    assert "  CLASS CORE ANTENNACELL ;" in text.splitlines()
    assert text.split("\n", 1)[1] == (ROOT / "lef" / "ub_antenna.lef").read_text().split("\n", 1)[1]


def test_guard_ring_passes_the_hardening_check(built):
    findings = {finding.rule: finding for finding in check(built)}
    assert findings["HR_GR"].status == "pass"
    assert findings["HR_GR"].text.startswith("largest edge gap 0.190 um")


def test_pin_has_two_landings_on_the_kit_tracks(capsys):
    assert main(["access", str(ROOT / "lef" / "ub_antenna.lef")]) == 0
    assert re.search(r"^ub_antenna\s+A\s+2$", capsys.readouterr().out, re.M)


def test_kit_lvs_matches_the_ties_schematic(built, tmp_path, capsys):
    code = main(["kitlvs", str(built), str(TIES), "--cell", "ub_antenna", "--run-dir", str(tmp_path / "run")])
    out = capsys.readouterr().out
    assert code == 0, out
    assert "dantenna: 1 in the layout, A 0.286 um2, P 2.14 um" in out


def test_kit_lvs_judges_the_diode_perimeter(built, tmp_path, capsys):
    # 2.2 um is 2.8 % over the drawn 2.14 um, past the deck's 1 %
    ties = tmp_path / "ub_antenna_ties.cdl"
    ties.write_text(TIES.read_text().replace("p=2.14u", "p=2.2u"))
    code = main(["kitlvs", str(built), str(ties), "--cell", "ub_antenna", "--run-dir", str(tmp_path / "run")])
    assert code == 1
    assert "kitlvs: ub_antenna does not match" in capsys.readouterr().out


# the template's limits, each a step past

@pytest.mark.parametrize("old, new, cause", [
    ("w=520n", "w=525n", r"w=0\.525 um, over the 0\.52 um that 4 sites leave inside the guard ring"),
    ("l=550n", "l=555n", r"l=0\.555 um, over the 0\.55 um that 4 sites leave inside the guard ring"),
    ("w=520n", "w=295n", r"w=0\.295 um, under the 0\.3 um that a diffusion contact needs"),
    ("w=520n", "w=522.5n", r"w gives 522\.5 nm, off the 5 nm layout grid"),
    ("DD0 VSS A", "DD0 A VSS", "the diode must run from VSS \\(anode\\) to A \\(cathode\\)"),
    ("w=520n l=550n ", "", "the diode needs its w and l"),
])
def test_template_names_the_limit(ctx, tmp_path, old, new, cause):
    with pytest.raises(UbrikError, match=cause):
        generate("ub_antenna", ENTRY, ctx, variant(tmp_path, old, new))


def test_three_sites_are_too_narrow(ctx):
    with pytest.raises(UbrikError, match=r"over the 0\.04 um that 3 sites leave"):
        generate("ub_antenna", {**ENTRY, "sites": 3}, ctx, CDL)


def test_sites_are_needed(ctx):
    with pytest.raises(UbrikError, match="an antenna cell needs its sites"):
        generate("ub_antenna", {"drawn": "antenna"}, ctx, CDL)


def test_second_device_is_refused(ctx, tmp_path):
    path = variant(tmp_path, ".ENDS", "DD1 VSS A dantenna w=520n l=550n\n.ENDS")
    with pytest.raises(UbrikError, match="an antenna cell holds one dantenna on its one signal port"):
        generate("ub_antenna", ENTRY, ctx, path)


# check_devices: the diode is drawn by the antenna template only

@pytest.mark.parametrize("drawing", ["logic", "decap", None])
def test_dantenna_is_refused_outside_the_antenna_drawing(tmp_path, drawing):
    path = tmp_path / "inverter.cdl"
    path.write_text(".SUBCKT inverter Y A VDD VSS\nMP0 Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u\n"
                    "MN0 Y A VSS VSS sg13_lv_nmos w=0.70u l=0.13u\nDD0 VSS A dantenna w=780n l=780n\n.ENDS\n")
    with pytest.raises(UbrikError, match=rf"^{path}:4: DD0: model dantenna is not drawn by the builder"):
        check_devices(read_subckt(path), RuleTable.load(), drawing)


def test_antenna_drawing_takes_the_dantenna():
    check_devices(read_subckt(CDL), RuleTable.load(), "antenna")


def test_antenna_drawing_refuses_the_p_diode(tmp_path):
    path = variant(tmp_path, "DD0 VSS A dantenna", "DD0 A VDD dpantenna")
    with pytest.raises(UbrikError, match=r":5: DD0: model dpantenna is not drawn by the builder"):
        check_devices(read_subckt(path), RuleTable.load(), "antenna")


def test_logic_drawing_of_the_antenna_cell_stops(ctx):
    with pytest.raises(UbrikError, match="DD0: model dantenna is not drawn by the builder"):
        generate("ub_antenna", {"drawn": "logic"}, ctx, CDL)


# the DC bench, on stand-ins of known values

def run_deck(tmp_path, netlist, vdd):
    # the deck as signoff runs it, with the stand-in in place of the extracted cell
    lines = (ROOT / "benches" / "antenna.sp").read_text().splitlines()
    (tmp_path / "run.sp").write_text("\n".join([lines[0], f".param vdd={vdd}", netlist] + lines[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, HOME=str(tmp_path)))
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


@pytest.mark.parametrize("vdd, picoamps", [(1.2, 1.2e6), (1.08, 1.08e6)])
def test_deck_through_a_resistor(tmp_path, vdd, picoamps):
    # 1 Mohm from A to VSS: VDD / 1 Mohm in reverse, and 1 uA * 1 Mohm = 1000 mV forward
    netlist = ".subckt ub_antenna A VDD VSS\nR1 A VSS 1meg\n.ends ub_antenna"
    figures = run_deck(tmp_path, netlist, vdd)
    assert figures == pytest.approx({"reverse_current_pa": picoamps, "forward_drop_mv": 1000.0}, rel=1e-6)


def test_deck_forward_drop_of_an_ideal_diode(tmp_path):
    # is = 1 fA, n = 1 at ngspice's default 27 C: kT/q = 25.8651 mV, and ln(1 uA / 1 fA + 1) = 20.72327
    netlist = (".subckt ub_antenna A VDD VSS\nD1 VSS A dideal\n.model dideal d (is=1e-15 n=1)\n"
               ".ends ub_antenna")
    figures = run_deck(tmp_path, netlist, 1.2)
    assert figures["forward_drop_mv"] == pytest.approx(25.8651 * 20.72327, rel=1e-4)


def test_deck_shows_a_missing_diode(tmp_path):
    # with nothing but capacitance on A, 1 uA drives it kilovolts below VSS
    netlist = ".subckt ub_antenna A VDD VSS\nC1 A VSS 0.4f\n.ends ub_antenna"
    figures = run_deck(tmp_path, netlist, 1.2)
    assert figures["reverse_current_pa"] == 0
    assert figures["forward_drop_mv"] > 1e6


def test_deck_shows_a_reversed_diode(tmp_path):
    # the diode turned round conducts at A = VDD, which the reverse current shows in mA
    netlist = (".subckt ub_antenna A VDD VSS\nD1 A VSS dideal\n.model dideal d (is=1e-15 n=1 rs=100)\n"
               ".ends ub_antenna")
    figures = run_deck(tmp_path, netlist, 1.2)
    assert figures["reverse_current_pa"] > 1e9


# the characteriser: A's capacitance from three bias points, on a stand-in

def test_capacitance_of_a_linear_stand_in(tmp_path):
    # 2 fF from A to VSS and 0.5 fF to VDD: 2.5 fF at every bias, 2.5e-3 pF
    netlist = tmp_path / "ub_antenna.spice"
    netlist.write_text(".subckt ub_antenna A VDD VSS\nC1 A VSS 2f\nC2 A VDD 0.5f\nR1 A VSS 1t\n.ends ub_antenna\n")
    cell = read_cell("ub_antenna", "antenna", CDL, netlist, 7.2576)
    chosen = setup("tt")
    runs = plan(cell, chosen, tmp_path / "runs")
    assert [run.arc for run in runs] == ["dc", "A capacitance"]
    record = assemble(cell, chosen, runs, execute_all(runs, 2))
    assert record["kind"] == "antenna" and record["arcs"] == []
    pin = record["pins"]["A"]
    assert pin["direction"] == "input"
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert pin[key] == pytest.approx(2.5e-3, rel=1e-4)

    # 1 Tohm at 1.2 V is 1.2 pA, 1.44 pW with A high
    assert [entry["when"] for entry in record["leakage"]] == ["!A", "A"]
    assert record["leakage"][1]["value"] == pytest.approx(1.44, rel=1e-3)


def test_capacitance_run_with_a_missing_measure_fails(tmp_path):
    netlist = tmp_path / "ub_antenna.spice"
    netlist.write_text(".subckt ub_antenna A VDD VSS\nC1 A VSS 2f\n.ends ub_antenna\n")
    cell = read_cell("ub_antenna", "antenna", CDL, netlist, 7.2576)
    runs = plan(cell, setup("tt"), tmp_path / "runs")
    runs[1].lines = [line for line in runs[1].lines if "cap1" not in line]
    with pytest.raises(UbrikError, match="measurement cap1 missing"):
        execute_all(runs, 2)
