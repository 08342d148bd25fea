import os
import re
import subprocess

import pytest

from ubrik.rules import ROOT

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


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


@pytest.mark.parametrize("vdd, ohms, nanoamps", [(1.2, "1.2meg", 1000.0), (1.08, "1.2meg", 900.0)])
def test_tap_deck_shows_a_short_between_the_rails(tmp_path, vdd, ohms, nanoamps):
    netlist = f".subckt ub_tap_gr VDD VSS\nR1 VSS VDD {ohms}\n.ends ub_tap_gr"
    figures = _run(tmp_path, "tap_gr.sp", netlist, vdd)
    assert figures["rail_current_na"] == pytest.approx(nanoamps, rel=1e-6)


def test_tap_deck_reads_no_current_without_a_path(tmp_path):
    netlist = ".subckt ub_tap_gr VDD VSS\nC1 VDD VSS 0.16f\n.ends ub_tap_gr"
    figures = _run(tmp_path, "tap_gr.sp", netlist)
    assert figures["rail_current_na"] < 1e-3
