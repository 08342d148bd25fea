import json
from pathlib import Path

import pytest

from ubrik.errors import UbrikError
from ubrik.netlist import read_subckt
from ubrik.rules import RULE_TABLE, Bands, Hardening, Row, RuleTable, check_bands, pdk_root

CASES = "tests/cases"
ROOT = Path(__file__).resolve().parent.parent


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


# devices the builder can't draw

@pytest.fixture(scope="module")
def table():
    return RuleTable.load()


INVERTER = (".SUBCKT inverter Y A VDD VSS\nMP0 Y A VDD VDD {pmos}\nMN0 Y A VSS VSS {nmos}\n.ENDS\n")
DEFAULTS = {"pmos": "sg13_lv_pmos w=1.00u l=0.13u", "nmos": "sg13_lv_nmos w=0.70u l=0.13u"}


def card(model, width, length, fingers=1):
    return f"{model} w={width * fingers / 1000:g}u l={length / 1000:g}u ng={fingers}"


def sized(tmp_path, polarity=None, fields=None):
    """An inverter with one device's model and sizes replaced by `fields`."""
    path = tmp_path / "inverter.cdl"
    path.write_text(INVERTER.format(**{**DEFAULTS, **({polarity: fields} if polarity else {})}))
    return path


LINES = {"pmos": 2, "nmos": 3}
NAMES = {"pmos": "MP0", "nmos": "MN0"}
LENGTH_RULES = {"nmos": "Gat.a1", "pmos": "Gat.a2"}


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_thick_oxide_model_names_the_card(bands, tmp_path, polarity):
    path = sized(tmp_path, polarity, f"sg13_hv_{polarity} w=1.00u l=0.45u")
    with pytest.raises(UbrikError) as caught:
        check_bands(read_subckt(path), bands)
    message = str(caught.value)
    assert message.startswith(f"{path}:{LINES[polarity]}: {NAMES[polarity]}: model sg13_hv_{polarity}")
    assert "sg13_lv_nmos and sg13_lv_pmos" in message


@pytest.mark.parametrize("fingers", [1, 2])
@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_gate_at_the_kit_minimum_passes(bands, table, tmp_path, polarity, fingers):
    length = table.nm(LENGTH_RULES[polarity])
    path = sized(tmp_path, polarity, card(f"sg13_lv_{polarity}", 600, length, fingers))
    check_bands(read_subckt(path), bands, table)


@pytest.mark.parametrize("fingers", [1, 2])
@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_gate_5nm_under_the_kit_minimum_names_its_rule(bands, table, tmp_path, polarity, fingers):
    rule = LENGTH_RULES[polarity]
    length = table.nm(rule) - 5
    path = sized(tmp_path, polarity, card(f"sg13_lv_{polarity}", 600, length, fingers))
    with pytest.raises(UbrikError) as caught:
        check_bands(read_subckt(path), bands, table)
    message = str(caught.value)
    assert message.startswith(f"{path}:{LINES[polarity]}: {NAMES[polarity]}: l={length / 1000:g} um")
    assert f"({rule})" in message and f"sg13_lv_{polarity}" in message


def least_contacted(table):
    return table.nm("Cnt.a") + 2 * table.nm("Cnt.c")


def test_least_contacted_width_is_over_the_kit_minimum(table):
    # so the kit's own least width, Act.a, is one the builder must refuse
    assert least_contacted(table) > table.nm("Act.a")


@pytest.mark.parametrize("fingers", [1, 2, 3])
@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_finger_at_the_least_contacted_width_passes(bands, table, tmp_path, polarity, fingers):
    path = sized(tmp_path, polarity, card(f"sg13_lv_{polarity}", least_contacted(table), 130, fingers))
    check_bands(read_subckt(path), bands, table)


@pytest.mark.parametrize("fingers", [1, 2, 3])
@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_finger_5nm_under_the_least_contacted_width_names_the_contact_rules(bands, table, tmp_path, polarity,
                                                                            fingers):
    width = least_contacted(table) - 5
    path = sized(tmp_path, polarity, card(f"sg13_lv_{polarity}", width, 130, fingers))
    with pytest.raises(UbrikError) as caught:
        check_bands(read_subckt(path), bands, table)
    message = str(caught.value)
    assert message.startswith(f"{path}:{LINES[polarity]}: {NAMES[polarity]}: ")
    assert f"{width / 1000:g} um" in message and f"{least_contacted(table) / 1000:g} um" in message
    assert "Cnt.a" in message and "Cnt.c" in message


def test_kit_least_width_names_the_contact_rules(bands, table, tmp_path):
    path = sized(tmp_path, "nmos", card("sg13_lv_nmos", table.nm("Act.a"), 130))
    with pytest.raises(UbrikError, match=r"MN0: 0\.15 um wide per finger, under the 0\.3 um"):
        check_bands(read_subckt(path), bands, table)


def test_diode_is_not_drawn(bands, tmp_path):
    path = tmp_path / "antenna.cdl"
    path.write_text(sized(tmp_path).read_text().replace(".ENDS", "DD0 VSS A dantenna w=780n l=780n\n.ENDS"))
    with pytest.raises(UbrikError, match=rf"^{path}:4: DD0: .*dantenna"):
        check_bands(read_subckt(path), bands)


def test_limits_follow_the_rule_table(bands, table, tmp_path):
    data = json.loads(table.path.read_text())
    data["drc_rules"]["Gat_a1"] = 0.2
    data["drc_rules"]["Cnt_c"] = 0.1
    changed = tmp_path / "rules.json"
    changed.write_text(json.dumps(data))
    changed_table = RuleTable.load(changed)
    with pytest.raises(UbrikError, match=r"MN0: l=0\.13 um is under the 0\.2 um"):
        check_bands(read_subckt(sized(tmp_path)), bands, changed_table)
    with pytest.raises(UbrikError, match=r"MN0: 0\.3 um wide per finger, under the 0\.36 um"):
        check_bands(read_subckt(sized(tmp_path, "nmos", "sg13_lv_nmos w=0.30u l=0.20u")), bands, changed_table)


def test_missing_length_rule_fails(bands, table, tmp_path):
    data = json.loads(table.path.read_text())
    del data["drc_rules"]["Gat_a2"]
    changed = tmp_path / "rules.json"
    changed.write_text(json.dumps(data))
    with pytest.raises(UbrikError, match="no key Gat_a2"):
        check_bands(read_subckt(sized(tmp_path)), bands, RuleTable.load(changed))


# loaders of the row template, the hardening rules and the rule table

def toml_variant(tmp_path, source, key, value):
    """A copy of a TOML file with one key's value replaced, or left out where value is None."""
    section, name = key.rsplit(".", 1)
    lines, current, found = [], None, False
    for line in Path(source).read_text().splitlines():
        stripped = line.strip()
        if stripped.startswith("["):
            current = stripped.strip("[]")
        elif current == section and stripped.split("=")[0].strip() == name:
            found = True
            if value is None:
                continue
            line = f"{name} = {value}"
        lines.append(line)
    assert found, key
    path = tmp_path / Path(source).name
    path.write_text("\n".join(lines) + "\n")
    return path


HARDENING = ROOT / "rules" / "hardening.toml"
ROW = ROOT / "rules" / "row.toml"
HARDENING_LENGTHS = ["HR_NP.min", "HR_TAP.max", "guard_tap.min_width", "guard_tap.min_reach",
                     "guard_tap.max_contact_pitch", "HR_GR.max_edge_distance"]
ROW_LENGTHS = ["site.width", "site.height", "rails.width", "nwell.bottom", "nwell.overhang",
               "ties.half_height", "ties.contact_offset", "edge.keep_out", "pins.metal2_pitch",
               "pins.metal1_pitch"]
NOT_LENGTHS = [("0.0", "0.0"), ("-0.005", "-0.005"), ('"one"', "'one'"), ("true", "True"),
               ("nan", "nan"), ("inf", "inf"), ("[1.0]", r"\[1\.0\]")]


@pytest.mark.parametrize("value, shown", NOT_LENGTHS)
def test_hardening_min_not_a_length(tmp_path, value, shown):
    path = toml_variant(tmp_path, HARDENING, "HR_NP.min", value)
    with pytest.raises(UbrikError, match=rf"{path}: HR_NP\.min is {shown}, not a positive length in um"):
        Hardening.load(path)


@pytest.mark.parametrize("key", HARDENING_LENGTHS)
def test_every_hardening_length_must_be_positive(tmp_path, key):
    with pytest.raises(UbrikError, match=rf"{key} is 0\.0, not a positive length"):
        Hardening.load(toml_variant(tmp_path, HARDENING, key, "0.0"))
    with pytest.raises(UbrikError, match=rf"{key} is -0\.005, not a positive length"):
        Hardening.load(toml_variant(tmp_path, HARDENING, key, "-0.005"))


def test_hardening_min_one_grid_step_passes(tmp_path):
    assert Hardening.load(toml_variant(tmp_path, HARDENING, "HR_NP.min", "0.005")).np_min == 5
    assert Hardening.load(toml_variant(tmp_path, HARDENING, "HR_NP.min", "1")).np_min == 1000


def test_hardening_min_under_the_grid_fails(tmp_path):
    with pytest.raises(UbrikError, match=r"HR_NP\.min is 0\.002 um, which rounds to 0 on the 5 nm grid"):
        Hardening.load(toml_variant(tmp_path, HARDENING, "HR_NP.min", "0.002"))


def test_hardening_missing_min(tmp_path):
    path = toml_variant(tmp_path, HARDENING, "HR_NP.min", None)
    with pytest.raises(UbrikError, match=rf"{path}: no key HR_NP\.min"):
        Hardening.load(path)


@pytest.mark.parametrize("case, cause", [
    ("garbled.toml", r"the hardening rules file is not valid TOML \(.*line 1"),
    ("not_utf8.toml", r"byte 0xb5 on line 4 is not UTF-8, so the hardening rules can't be read"),
    ("section_not_table.toml", r"HR_NP is 1\.0, not a table, so there is no key HR_NP\.min"),
    (".", r"can't read the hardening rules \(Is a directory\)"),
])
def test_unreadable_hardening_rules(case, cause):
    path = Path(CASES) / "rules" / case
    with pytest.raises(UbrikError, match=rf"{path}: {cause}"):
        Hardening.load(path)


@pytest.mark.parametrize("key", ROW_LENGTHS)
@pytest.mark.parametrize("value, shown", NOT_LENGTHS)
def test_row_length_not_a_length(tmp_path, key, value, shown):
    path = toml_variant(tmp_path, ROW, key, value)
    with pytest.raises(UbrikError, match=rf"{path}: {key} is {shown}, not a positive length in um"):
        Row.load(path)


@pytest.mark.parametrize("value, shown", [("3", "3"), ('""', "''"), ("true", "True")])
def test_row_site_name_must_be_a_name(tmp_path, value, shown):
    with pytest.raises(UbrikError, match=rf"site\.name is {shown}, not a site name"):
        Row.load(toml_variant(tmp_path, ROW, "site.name", value))


def test_row_template_as_committed():
    row = Row.load()
    assert (row.site_name, row.site, row.height) == ("CoreSite", 480, 3780)


@pytest.mark.parametrize("case, cause", [
    ("garbled.toml", "the row template file is not valid TOML"),
    ("not_utf8.toml", "byte 0xb5 on line 4 is not UTF-8, so the row template can't be read"),
    (".", r"can't read the row template \(Is a directory\)"),
])
def test_unreadable_row_template(case, cause):
    path = Path(CASES) / "rules" / case
    with pytest.raises(UbrikError, match=rf"{path}: {cause}"):
        Row.load(path)


def test_rule_table_not_utf8():
    path = Path(CASES) / "rules" / "not_utf8.json"
    with pytest.raises(UbrikError, match=rf"{path}: byte 0xb5 on line 1 is not UTF-8 in the kit's rule table"):
        RuleTable.load(path)


@pytest.mark.parametrize("rule, shown", [("Cnt.a", "nan"), ("Cnt.b", "-0.18"), ("Cnt.c", "'0.07'"),
                                         ("Cnt.d", "True")])
def test_rule_table_value_not_a_length(rule, shown):
    table = RuleTable.load(Path(CASES) / "rules" / "odd_values.json")
    with pytest.raises(UbrikError, match=rf"rule {rule} is {shown}, not a length"):
        table(rule)


def test_rule_table_zero_enclosure_passes():
    assert RuleTable.load(Path(CASES) / "rules" / "odd_values.json")("M1.c") == 0.0
