# ------------------------------------------------------------------------------
# test_extraction.py    Wiring capacitance read from an extracted netlist
# ------------------------------------------------------------------------------

import pytest

from hastesizer.cli import main
from hastesizer.extraction import ExtractionError, wiring

NETLIST = """* chargeamp_ota, extracted by Magic
.subckt chargeamp_ota vdd vss inp inn out ibias
X0 out vbp2 pb vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=4
Cw1 fb out 2.5e-15
Cw2 out vss 10f
Cw3 mirror fb 7e-15
Cw4 vdd out 0.0005p
.ends chargeamp_ota
"""


def written(tmp_path, text):
    path = tmp_path / "chargeamp_ota.spice"
    path.write_text(text)
    return path


def test_sum_on_out_by_hand(tmp_path):
    # 2.5 fF + 10 fF + 0.5 fF; the capacitor between mirror and fb is left out.
    assert wiring(written(tmp_path, NETLIST), "out") == pytest.approx(13e-15)


def test_net_of_the_coupling_alone(tmp_path):
    assert wiring(written(tmp_path, NETLIST), "mirror") == pytest.approx(7e-15)


def test_command_prints_femtofarads(tmp_path, capsys):
    assert main(["wiring", str(written(tmp_path, NETLIST))]) == 0
    assert capsys.readouterr().out == "wiring_ff = 13\n"


@pytest.mark.parametrize("line, message", [
    ("Cw5 out vss 3x", "not a capacitance"),
    ("Cw5 out vss", "expected a capacitor"),
    ("Cw5 out vss -2f", "negative capacitance"),
])
def test_garbled_capacitor_fails(tmp_path, line, message):
    with pytest.raises(ExtractionError, match=message):
        wiring(written(tmp_path, NETLIST.replace(".ends", f"{line}\n.ends")), "out")


def test_net_without_wiring_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no extracted capacitor on net sum"):
        wiring(written(tmp_path, NETLIST), "sum")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no extracted netlist"):
        wiring(tmp_path / "missing.spice", "out")
    assert main(["wiring", str(tmp_path / "missing.spice")]) == 2
