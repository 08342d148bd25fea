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
    assert (bands.nmos_bottom, bands.nmos_top) == (480, 1440)
    assert (bands.pmos_bottom, bands.pmos_top) == (2060, 3300)
    assert bands.pair_budget == 1820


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
    with pytest.raises(UbrikError, match=r"MN0 is 0\.965 um wide.*nmos device band of 0\.96 um"):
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
