import os
from pathlib import Path

import pytest

from ubrik.netlist import NetlistError, list_subckts, parse_value, read_subckt

CASES = Path(__file__).parent / "cases" / "netlist"


# The kit tests fail rather than skip without the PDK, because CI always has it.
@pytest.fixture(scope="module")
def kit_cdl():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
    assert path.is_file(), f"{path} is missing"
    return path


def sizes(subckt):
    return {device.name: (device.model, device.terminals, device.w, device.l, device.m, device.ng)
            for device in subckt.devices}


# kit cells

def test_kit_nand2(kit_cdl):
    nand = read_subckt(kit_cdl, "sg13g2_nand2_1")
    assert nand.name == "sg13g2_nand2_1"
    assert nand.ports == ["Y", "A", "B", "VDD", "VSS"]
    assert nand.pininfo == {"A": "I", "B": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    assert nand.path == str(kit_cdl)
    assert nand.line > 0
    assert sizes(nand) == {
        "MP1": ("sg13_lv_pmos", ("Y", "B", "VDD", "VDD"), 1.12e-06, 1.3e-07, 1, 1),
        "MP0": ("sg13_lv_pmos", ("Y", "A", "VDD", "VDD"), 1.12e-06, 1.3e-07, 1, 1),
        "MN1": ("sg13_lv_nmos", ("net1", "B", "VSS", "VSS"), 7.4e-07, 1.3e-07, 1, 1),
        "MN0": ("sg13_lv_nmos", ("Y", "A", "net1", "VSS"), 7.4e-07, 1.3e-07, 1, 1),
    }
    assert [device.polarity for device in nand.devices] == ["pmos", "pmos", "nmos", "nmos"]
    assert all(device.kind == "mos" for device in nand.devices)
    assert [device.line for device in nand.devices] == [nand.line + 2 + i for i in range(4)]


def test_kit_decap(kit_cdl):
    decap = read_subckt(kit_cdl, "sg13g2_decap_4")
    assert decap.ports == ["VDD", "VSS"]
    assert sizes(decap) == {
        "MN0": ("sg13_lv_nmos", ("VSS", "VDD", "VSS", "VSS"), 4.2e-07, 1e-06, 1, 1),
        "MP0": ("sg13_lv_pmos", ("VDD", "VSS", "VDD", "VDD"), 1e-06, 1e-06, 1, 1),
    }


def test_kit_antenna_diodes(kit_cdl):
    antenna = read_subckt(kit_cdl, "sg13g2_antennanp")
    assert [(device.name, device.kind, device.model, device.terminals) for device in antenna.devices] == [
        ("DD1", "diode", "dantenna", ("VSS", "A")),
        ("DD0", "diode", "dpantenna", ("A", "VDD")),
    ]
    assert [(device.w, device.l) for device in antenna.devices] == [(7.8e-07, 7.8e-07), (1.05e-06, 1.34e-06)]
    assert all(device.polarity is None for device in antenna.devices)


def test_kit_tielo(kit_cdl):
    tielo = read_subckt(kit_cdl, "sg13g2_tielo")
    assert tielo.ports == ["L_LO", "VDD", "VSS"]
    assert tielo.pininfo == {"L_LO": "O", "VDD": "B", "VSS": "B"}
    assert sizes(tielo) == {
        "MN0": ("sg13_lv_nmos", ("net3", "net2", "VSS", "VSS"), 3.85e-07, 1.3e-07, 1, 1),
        "MN1": ("sg13_lv_nmos", ("L_LO", "net1", "VSS", "VSS"), 8.8e-07, 1.3e-07, 1, 1),
        "MP0": ("sg13_lv_pmos", ("net2", "net2", "VDD", "VDD"), 3e-07, 1.3e-07, 1, 1),
        "MP1": ("sg13_lv_pmos", ("net1", "net3", "VDD", "VDD"), 1.045e-06, 1.3e-07, 1, 1),
    }


def test_kit_list(kit_cdl):
    names = list_subckts(kit_cdl)
    assert len(names) == len(set(names))
    assert {"sg13g2_nand2_1", "sg13g2_decap_4", "sg13g2_antennanp", "sg13g2_tielo", "sg13g2_fill_1"} <= set(names)
    assert read_subckt(kit_cdl, "sg13g2_fill_1").devices == []


# our own syntax sample

def test_mixed_syntax_inverter():
    inverter = read_subckt(CASES / "mixed_syntax.cdl", "ub_inv")
    assert inverter.ports == ["Y", "A", "VDD", "VSS"]
    assert inverter.line == 3
    assert inverter.pininfo == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    pull_down, pull_up = inverter.devices
    assert (pull_down.w, pull_down.l, pull_down.m, pull_down.ng, pull_down.line) == (7.8e-07, 1.3e-07, 1, 1, 7)
    assert (pull_up.model, pull_up.polarity, pull_up.line) == ("sg13_lv_pmos", "pmos", 8)
    assert (pull_up.w, pull_up.l, pull_up.m, pull_up.ng) == (1e-06, 1.3e-07, 2, 2)


def test_mixed_syntax_guard():
    guard = read_subckt(CASES / "mixed_syntax.cdl", "ub_guard")
    assert guard.pininfo == {}
    assert [(device.name, device.kind, device.model, device.terminals, device.w, device.l)
            for device in guard.devices] == [
        ("XT0", "tap", "ptap1", ("VSS", "sub!"), 7.9e-07, 7.9e-07),
        ("RT1", "tap", "ntap1", ("VDD", "nwell"), 1e-06, 1e-06),
        ("DA0", "diode", "dantenna", ("VSS", "VDD"), 0.0, 0.0),
        ("DA1", "diode", "dpantenna", ("VDD", "VSS"), 1.12e-06, 5e-07),
    ]


def test_other_cells_are_not_interpreted():
    path = CASES / "mixed_syntax.cdl"
    assert list_subckts(path) == ["ub_inv", "ub_guard", "ub_resistor"]
    with pytest.raises(NetlistError, match=r"mixed_syntax\.cdl:23: unsupported element C0"):
        read_subckt(path, "ub_resistor")


def test_single_subckt_without_name():
    tie = read_subckt(CASES / "single.cdl")
    assert tie.name == "ub_tie"
    assert [(device.model, device.w, device.l) for device in tie.devices] == [("sg13_hv_nmos", 3e-07, 4.5e-07)]


@pytest.mark.parametrize("text, value", [
    ("130.00n", 1.3e-07), ("1.12u", 1.12e-06), ("1.000u", 1e-06), ("1e-6", 1e-06), ("780n", 7.8e-07),
    ("0.13U", 1.3e-07), (".5u", 5e-07), ("608.4f", 6.084e-13), ("1.407p", 1.407e-12), ("169.45m", 0.16945),
    ("5.239K", 5239.0), ("2meg", 2e6), ("2MEG", 2e6), ("3g", 3e9), ("1t", 1e12), ("-4", -4.0),
    ("1.23456789012345678u", 1.23456789012346e-06),
])
def test_parse_value(text, value):
    assert parse_value(text) == value


@pytest.mark.parametrize("text", ["", "u", "1.2x", "740nm", "1uF", "1e", "1e999", "w", "1..2", "--1"])
def test_parse_value_rejects(text):
    with pytest.raises(ValueError):
        parse_value(text)


# bad inputs

@pytest.mark.parametrize("case, name, line, cause", [
    ("truncated_card.cdl", "ub_short", 3, "truncated"),
    ("truncated_model.cdl", "ub_short", 2, "truncated"),
    ("truncated_model.cdl", "ub_diode", 7, "truncated"),
    ("truncated_card.cdl", "ub_long", 7, "5 nodes where a mos takes 4"),
    ("truncated_card.cdl", "ub_diode", 11, "3 nodes where a diode takes 2"),
    ("misplaced_fields.cdl", "ub_late", 3, "field VSS after the parameters"),
    ("misplaced_fields.cdl", "ub_repeated", 7, "parameter w is given twice"),
    ("misplaced_fields.cdl", "ub_slash", 11, "'/' must stand just before the model"),
    ("misplaced_fields.cdl", "ub_control", 15, "unsupported card .PARAM"),
    ("orphan_continuation.cdl", "ub_headless", 1, "no card to continue"),
    ("missing_width.cdl", "ub_narrow", 2, "no w"),
    ("missing_width.cdl", "ub_short", 6, "no l"),
    ("unknown_model.cdl", "ub_foreign", 3, "unknown model nokit_nmos"),
    ("unknown_model.cdl", "ub_misplaced", 7, "can't be used on M cards"),
    ("mixed_syntax.cdl", "ub_absent", 0, "ub_absent not found"),
    ("nested_subckt.cdl", "ub_outer", 3, "nested"),
    ("nested_subckt.cdl", "ub_inner", 3, "nested"),
    ("stray_ends.cdl", "ub_first", 5, "MN1 outside a .SUBCKT is not read"),
    ("lone_ends.cdl", "ub_first", 5, ".ENDS with no open .SUBCKT"),
    ("top_include.cdl", "ub_first", 2, ".include outside a .SUBCKT is not read"),
    ("any_case.cdl", "ub_clash", 12, "device name mn0 is used twice"),
    ("any_case.cdl", "ub_twice", 15, "port a is listed twice"),
    ("twice_any_case.cdl", "ub_lower", 3, "subcircuit UB_LOWER is defined twice"),
    ("unterminated_subckt.cdl", "ub_open", 5, "no .ENDS"),
    ("unterminated_subckt.cdl", "ub_first", 5, "no .ENDS"),
    ("mismatched_ends.cdl", "ub_first", 3, ".ENDS ub_second closes .SUBCKT ub_first"),
    ("bad_number.cdl", "ub_garbled", 4, "l=1.3x is not a number"),
    ("bad_number.cdl", "ub_units", 8, "w=740nm is not a number"),
    ("bad_number.cdl", "ub_flat", 12, "must be positive"),
    ("bad_multiplier.cdl", "ub_none", 2, "m=0 must be an integer of at least 1"),
    ("bad_multiplier.cdl", "ub_half", 6, "ng=1.5 must be an integer"),
    ("bad_multiplier.cdl", "ub_negative", 10, "m=-2 must be an integer"),
    ("duplicate_port.cdl", "ub_twice", 2, "port A is listed twice"),
    ("name_clash.cdl", "ub_reused", 3, "device name MN0 is used twice"),
    ("name_clash.cdl", "ub_node_first", 8, "device name MN1 is also a node name"),
    ("name_clash.cdl", "ub_device_first", 13, "node name MN1 is also a device name"),
    ("name_clash.cdl", "ub_port", 17, "device name MN0 is also a node name"),
    ("bad_pininfo.cdl", "ub_stranger", 2, "Z, which is not a port"),
    ("bad_pininfo.cdl", "ub_sideways", 6, "Y:X is not"),
    ("no_size.cdl", "ub_diode", 2, "no size"),
    ("no_size.cdl", "ub_half_tap", 6, "w and l must be given together"),
    ("empty.cdl", None, 0, "no .SUBCKT"),
    ("not_text.cdl", None, 2, "not UTF-8"),
    ("absent.cdl", None, 0, "can't read"),
])
def test_bad_input(case, name, line, cause):
    with pytest.raises(NetlistError) as caught:
        read_subckt(CASES / case, name)
    message = str(caught.value)
    assert message.startswith(f"{CASES / case}:{line}: ")
    assert cause in message


def test_name_needed_for_several_subckts():
    with pytest.raises(NetlistError, match=r"mixed_syntax\.cdl:14: the file holds 3 subcircuits"):
        read_subckt(CASES / "mixed_syntax.cdl")


@pytest.mark.parametrize("case, line, cause", [
    ("empty.cdl", 0, "no .SUBCKT"),
    ("nested_subckt.cdl", 3, "nested"),
    ("stray_ends.cdl", 5, "outside a .SUBCKT"),
    ("lone_ends.cdl", 5, ".ENDS with no open"),
    ("top_include.cdl", 2, ".include outside a .SUBCKT"),
    ("unterminated_subckt.cdl", 5, "no .ENDS"),
])
def test_list_rejects(case, line, cause):
    with pytest.raises(NetlistError) as caught:
        list_subckts(CASES / case)
    assert str(caught.value).startswith(f"{CASES / case}:{line}: ")
    assert cause in str(caught.value)


def test_names_compare_without_case():
    subckt = read_subckt(CASES / "any_case.cdl", "UB_lower")
    assert subckt.name == "ub_lower"
    assert subckt.ports == ["Y", "A", "B", "vdd", "vss"]
    assert subckt.pininfo == {"A": "I", "B": "I", "Y": "O", "vdd": "B", "vss": "B"}
    nets = {net for device in subckt.devices for net in device.terminals}
    assert nets == {"Y", "A", "B", "vdd", "vss", "net1"}


def test_subcircuit_call_is_named_as_hierarchy():
    path = Path(__file__).parent / "cases" / "graph" / "hier.cdl"
    with pytest.raises(NetlistError) as caught:
        read_subckt(path, "buf")
    message = str(caught.value)
    assert message.startswith(f"{path}:8: X0: ")
    assert "calls subcircuit inv" in message and "hierarchical netlists are not read" in message


def test_subcircuit_call_after_a_slash_in_another_case(tmp_path):
    path = tmp_path / "hier.cdl"
    text = (Path(__file__).parent / "cases" / "graph" / "hier.cdl").read_text()
    path.write_text(text.replace("X0 n1 A VDD VSS inv\n", ""))
    with pytest.raises(NetlistError, match=rf"^{path}:8: X1: calls subcircuit INV of the same file, and hierarchical"):
        read_subckt(path, "buf")


def test_called_subcircuit_reads_alone():
    subckt = read_subckt(Path(__file__).parent / "cases" / "graph" / "hier.cdl", "inv")
    assert [device.name for device in subckt.devices] == ["MP0", "MN0"]
