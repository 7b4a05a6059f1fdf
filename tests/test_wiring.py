import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("wiring", Path(__file__).resolve().parents[1] / "layout" / "wiring.py")
wiring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wiring)


def test_a_coupling_capacitor_counts_on_both_nets(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\nCw0 xcore_outp VSS 2e-15\nCw1 xcore_outp OUTN 5e-16\nX0 a b c d nmos\n")
    parts = wiring.read(netlist)
    assert wiring.totals(parts, ["OUTP", "OUTN"]) == {"OUTP": pytest.approx(2.5), "OUTN": pytest.approx(0.5)}
    assert parts["OUTP"]["VSS"] == pytest.approx(2.0)


def test_a_garbled_capacitor_line_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("Cw0 OUTP VSS 2fF\n")
    with pytest.raises(SystemExit):
        wiring.read(netlist)


def test_a_net_without_wiring_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("Cw0 OUTP VSS 2e-15\n")
    with pytest.raises(SystemExit):
        wiring.totals(wiring.read(netlist), ["OUTP", "DP"])
