import json

import pytest

from ubrik.errors import UbrikError
from ubrik.netlist import read_subckt
from ubrik.rules import RULE_TABLE, Bands, Hardening, Row, RuleTable, check_bands, pdk_root

CASES = "tests/cases"


@pytest.fixture(scope="module")
def bands():
    return Bands.derive(RuleTable.load(), Row.load(), Hardening.load())


def test_bands_from_the_rule_table(bands):
    assert (bands.nmos_bottom, bands.nmos_top) == (480, 1420)
    assert (bands.pmos_bottom, bands.pmos_top) == (2060, 3300)
    assert bands.pair_budget == 1820
    assert (bands.ptap_guard_top, bands.ntap_guard_bottom) == (1420, 1990)
    assert "substrate guard tap" in bands.nmos_top_rule


def test_missing_rule_key_names_it(tmp_path):
    data = json.loads((pdk_root() / RULE_TABLE).read_text())
    del data["drc_rules"]["pSD_j"]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(data))
    table = RuleTable.load(path)
    with pytest.raises(UbrikError, match="no key pSD_j"):
        Bands.derive(table, Row.load(), Hardening.load())


def test_garbled_rule_table_fails():
    with pytest.raises(UbrikError, match="not JSON"):
        RuleTable.load(f"{CASES}/rules/truncated.json")


def test_missing_rule_table_fails(tmp_path):
    with pytest.raises(UbrikError, match="can't read"):
        RuleTable.load(tmp_path / "none.json")


def test_pair_at_budget_passes(bands):
    check_bands(read_subckt(f"{CASES}/bands/pair_at_budget.cdl"), bands)


def test_pair_5nm_over_budget_names_hr_np(bands):
    with pytest.raises(UbrikError, match=r"HR_NP.*1\.825 um, over the 1\.82 um"):
        check_bands(read_subckt(f"{CASES}/bands/pair_over_budget.cdl"), bands)


def test_nmos_5nm_over_band(bands):
    with pytest.raises(UbrikError, match=r"nmos_over_band\.cdl:4: MN0 is 0\.945 um wide.*nmos device band "
                                         r"of 0\.94 um.*to 1\.42 um \(the substrate guard tap's top"):
        check_bands(read_subckt(f"{CASES}/bands/nmos_over_band.cdl"), bands)


def test_pmos_5nm_over_band(bands):
    # MP1's two fingers of 0.62 um fit; MP0 is one finger 5 nm too wide
    with pytest.raises(UbrikError, match=r"MP0 is 1\.245 um wide.*pmos device band of 1\.24 um"):
        check_bands(read_subckt(f"{CASES}/bands/pmos_over_band.cdl"), bands)


def test_row_template_missing_key(tmp_path):
    path = tmp_path / "row.toml"
    path.write_text("[site]\nname = \"CoreSite\"\nwidth = 0.48\n")
    with pytest.raises(UbrikError, match="no key site.height"):
        Row.load(path)


@pytest.mark.parametrize("case, device", [("widest_nmos_last", "MN1"), ("widest_nmos_first", "MN0")])
def test_widest_nmos_in_either_order(bands, case, device):
    with pytest.raises(UbrikError, match=rf"HR_NP: {device} \(0\.705 um\)"):
        check_bands(read_subckt(f"{CASES}/bands/{case}.cdl"), bands)


def test_bands_stop_the_build_before_placement(monkeypatch):
    import ubrik.euler
    from ubrik.build import generate

    def placed(*args, **kwargs):
        raise AssertionError("the Euler step ran before the band check")

    monkeypatch.setattr(ubrik.euler, "place", placed)
    with pytest.raises(UbrikError, match="HR_NP"):
        generate("pair_over_budget", {"drawn": "logic"}, path=f"{CASES}/bands/pair_over_budget.cdl")


@pytest.mark.parametrize("card, cause", [
    ("MN0 Y A VSS VSS sg13_lv_nmos w=0.7025u l=0.13u", "w gives 702.5 nm"),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=0.70u l=0.1325u", "l gives 132.5 nm"),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=0.702u l=0.13u", "w gives 702 nm"),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=3", "w/ng=3 gives 333.3 nm"),
])
def test_size_off_the_grid_names_the_card(bands, tmp_path, card, cause):
    path = tmp_path / "off_grid.cdl"
    path.write_text(f".SUBCKT off_grid Y A VDD VSS\nMP0 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u\n{card}\n.ENDS\n")
    with pytest.raises(UbrikError) as caught:
        check_bands(read_subckt(path), bands)
    assert str(caught.value).startswith(f"{path}:3: MN0: {cause}")
    assert "off the 5 nm layout grid" in str(caught.value)


def test_sizes_on_the_grid_pass(bands, tmp_path):
    path = tmp_path / "on_grid.cdl"
    path.write_text(".SUBCKT on_grid Y A VDD VSS\nMP0 Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=2\n"
                    "MN0 Y A VSS VSS sg13_lv_nmos w=0.705u l=0.135u\n.ENDS\n")
    check_bands(read_subckt(path), bands)
