from pathlib import Path

import pytest

from ubrik.cli import main
from ubrik.errors import UbrikError
from ubrik.euler import place
from ubrik.layout import Context
from ubrik.logic import Plan, columns_of, contacted_slots, row_widths
from ubrik.netlist import read_subckt
from ubrik.rules import pdk_root
from ubrik.widths import KIT_CDL, decap_sites, within_bands

CASES = Path(__file__).parent / "cases" / "widths"


@pytest.fixture(scope="module")
def kit_rules():
    return Context(hardened=False)


@pytest.fixture(scope="module")
def hardened():
    return Context()


def kit_cell(name):
    return read_subckt(pdk_root() / KIT_CDL, name)


def test_nand2_1_by_hand(kit_rules):
    # Two columns and no gap. Under the kit's rules alone each end keeps half of Act.b (0.105 um)
    # to the cell edge, each contacted diffusion end takes Cnt.f + Cnt.a + Cnt.c (0.34 um), the
    # gates are 0.13 um and the contacted middle slot 2 Cnt.f + Cnt.a (0.38 um):
    # 2 * 0.105 + 2 * 0.34 + 2 * 0.13 + 0.38 = 1.53 um, so four sites of 0.48 um.
    subckt = kit_cell("sg13g2_nand2_1")
    symbolic = place(subckt)
    assert symbolic.columns == 2
    assert symbolic.rows["nmos"].gaps == symbolic.rows["pmos"].gaps == 0
    columns = columns_of(subckt, symbolic)
    plan = Plan(kit_rules, subckt, symbolic, columns, row_widths(subckt, symbolic),
                contacted_slots(subckt, symbolic, columns))
    left = plan.place_columns([0, 0, 0], 4)
    last = left[-1] + columns[-1].length + plan.end_extension("nmos", 2)
    assert last + kit_rules.device_edge == 1530
    assert plan.narrowest_sites() == 4


def test_command_prints_both_generator_columns(capsys):
    assert main(["widths", "sg13g2_nand2_1", "sg13g2_decap_4"]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = {line.split()[0]: line.split()[1:4] for line in lines if line.startswith("sg13g2_")}
    assert rows["sg13g2_nand2_1"] == ["4", "4", "6"]
    assert rows["sg13g2_decap_4"] == ["4", "4", "7"]


def test_command_draws_the_kit_tie_cells_in_both_modes(capsys):
    # Each needs a variant late in the builder's list, under the kit's rules and under ours.
    assert main(["widths", "sg13g2_tielo", "sg13g2_tiehi"]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = {line.split()[0]: line.split()[1:4] for line in lines if line.startswith("sg13g2_")}
    assert rows == {"sg13g2_tielo": ["4", "5", "7"], "sg13g2_tiehi": ["4", "5", "7"]}


def test_decap_takes_the_least_sites_for_its_gate(kit_rules, hardened):
    subckt = kit_cell("sg13g2_decap_4")
    assert decap_sites(kit_rules, subckt)[0] == 4
    assert decap_sites(hardened, subckt)[0] == 7


@pytest.mark.parametrize("case, narrowed", [("pmos_wider.cdl", "MP0 1.12 to 1.08 um"),
                                            ("nmos_over_band.cdl", "MN0 0.96 to 0.94 um")])
def test_kit_sizes_narrowed_to_the_bands(hardened, case, narrowed):
    _, note = within_bands(read_subckt(CASES / case), hardened.bands)
    assert narrowed in note


def test_pair_within_the_bands_is_kept(hardened):
    subckt, note = within_bands(read_subckt(CASES / "within.cdl"), hardened.bands)
    assert note == ""
    assert [device.w for device in subckt.devices] == [device.w for device in read_subckt(CASES / "within.cdl").devices]


def test_missing_cdl_fails(tmp_path, capsys):
    assert main(["widths", "sg13g2_nand2_1", "--cdl", str(tmp_path / "none.cdl")]) == 1
    assert "can't read" in capsys.readouterr().err


def test_cell_missing_from_the_lef_fails(capsys):
    assert main(["widths", "sg13g2_nand2_1", "--lef", str(Path(__file__).parent / "cases" / "access" / "via_fit.lef")]) == 1
    assert "no MACRO sg13g2_nand2_1" in capsys.readouterr().err


def test_garbled_cdl_fails(capsys):
    garbled = Path(__file__).parent / "cases" / "netlist" / "truncated_card.cdl"
    assert main(["widths", "ub_short", "--cdl", str(garbled)]) == 1
