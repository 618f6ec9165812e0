# ------------------------------------------------------------------------------
# test_netlist.py    Design reading and netlist writing
# ------------------------------------------------------------------------------

import re

import pytest

from hastesizer.design import DesignError, load_design
from hastesizer.layout.ota import diffusions
from hastesizer.netlist import netlist_text


DEVICE = """
[[device]]
name    = "m1"
type    = "nfet"
fingers = 2
length  = 4
nets    = { drain = "out", gate = "inp", source = "vss", body = "vss" }
"""
HEADER = 'cell = "small"\nports = ["out", "inp", "vss"]\nfinger_width = 2.0\n'


def write(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_one_instance_per_finger(sized_design):
    design = load_design(sized_design)
    lines = [line for line in netlist_text(design).splitlines() if line.startswith("XM")]
    assert len(lines) == sum(device.fingers for device in design.devices)
    assert all(re.search(r" w=2 l=[\d.]+ ad=[\d.]+ pd=[\d.]+ as=[\d.]+ ps=[\d.]+$", line) for line in lines)
    assert not any(" m=" in line or " nf=" in line for line in lines)


def test_drawn_diffusion_of_the_ota(sized_design):
    design = load_design(sized_design)
    lines = {line.split()[0]: line for line in netlist_text(design).splitlines() if line.startswith("XM")}
    drawn = diffusions(design)
    assert lines["XMin_b_1"].endswith(" ".join(f"{key}={value:.5g}" for key, value in drawn["in_b"][0].items()))
    assert "ad=0.28 pd=2.28 as=0.57 ps=4.57" in lines["XMtail_1"]
    last = f"XMtail_{design.device('tail').fingers}"
    assert "ad=0.28 pd=2.28 as=0.57 ps=4.57" in lines[last]


def test_ports_and_pair(sized_design):
    design = load_design(sized_design)
    text = netlist_text(design)
    assert ".subckt chargeamp_ota vdd vss inp inn out ibias" in text
    pair_a = [line for line in text.splitlines() if line.startswith("XMin_a_")]
    pair_b = [line for line in text.splitlines() if line.startswith("XMin_b_")]
    assert len(pair_a) == len(pair_b) and len(pair_a) % 2 == 0
    assert all(line.split()[1:5] == ["fb", "inn", "tail", "tail"] for line in pair_b)
    assert design.device("tail").fingers % 2 == 0


def test_small_design(tmp_path):
    design = load_design(write(tmp_path, HEADER + DEVICE))
    text = netlist_text(design)
    assert "XMm1_1" in text and "XMm1_2" in text and "XMm1_3" not in text
    assert "sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4" in text


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, reason", [
    (('fingers = 2', 'fingers = 0'), "fingers"),
    (('fingers = 2', 'fingers = 1.5'), "fingers"),
    (('type    = "nfet"', 'type    = "nokit"'), "type"),
    (('length  = 4', 'length  = 0.4'), "outside"),
    (('length  = 4', 'length  = "4u"'), "number"),
    (('drain = "out", ', ''), "nets"),
])
def test_bad_device(tmp_path, change, reason):
    with pytest.raises(DesignError, match=reason):
        load_design(write(tmp_path, HEADER + DEVICE.replace(*change)))


def test_missing_file(tmp_path):
    with pytest.raises(DesignError, match="no such file"):
        load_design(tmp_path / "absent.toml")


def test_garbled_toml(tmp_path):
    with pytest.raises(DesignError, match="not valid TOML"):
        load_design(write(tmp_path, HEADER + DEVICE + "[[device]\n"))


def test_missing_key(tmp_path):
    with pytest.raises(DesignError, match="finger_width: missing"):
        load_design(write(tmp_path, HEADER.replace("finger_width = 2.0\n", "") + DEVICE))


def test_unused_port(tmp_path):
    with pytest.raises(DesignError, match="reach no device"):
        load_design(write(tmp_path, HEADER.replace('"vss"]', '"vss", "ibias"]') + DEVICE))


def test_duplicate_name(tmp_path):
    with pytest.raises(DesignError, match="share a name"):
        load_design(write(tmp_path, HEADER + DEVICE + DEVICE))


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def test_block_cells_take_the_switch_finger(sized_design):
    from hastesizer.block import block
    from hastesizer.netlist import block_text
    text = block_text(block(load_design(sized_design), 2, 6, 11.03, (0.35, 17.5), 0.5))
    switch = text.split(".subckt chargeamp_switch ")[1].split(".ends")[0]
    assert all(" w=0.5 l=0.5 " in line for line in switch.splitlines() if line.startswith("XM"))
    ota = text.split(".subckt chargeamp_ota ")[1].split(".ends")[0]
    assert all(" w=2 " in line for line in ota.splitlines() if line.startswith("XM"))
