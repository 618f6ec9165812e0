# ------------------------------------------------------------------------------
# test_names.py    Names and ports that the build accepts
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from hastesizer.cli import main

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

NAME_RULE = "lowercase letter"
OTA_ORDER = "in that order"

REFUSED = [
    ("cell_path.toml",          "cell",                  NAME_RULE),
    ("cell_upper.toml",         "cell",                  NAME_RULE),
    ("cell_long.toml",          "cell",                  NAME_RULE),
    ("port_duplicate.toml",     "ports[3]",              "already port 0"),
    ("port_space.toml",         "ports[1]",              NAME_RULE),
    ("port_dash.toml",          "ports[1]",              NAME_RULE),
    ("ota_duplicate_out.toml",  "ports[5]",              "already port 4"),
    ("ota_missing_ibias.toml",  "ports",                 OTA_ORDER),
    ("ota_reordered.toml",      "ports",                 OTA_ORDER),
    ("net_digit.toml",          "device[0].nets.gate",   NAME_RULE),
    ("net_accent.toml",         "device[0].nets.gate",   NAME_RULE),
    ("device_upper.toml",       "device[0].name",        NAME_RULE),
    ("device_underscore.toml",  "device[0].name",        NAME_RULE),
    ("device_long.toml",        "device[0].name",        NAME_RULE),
    ("layout_unplaced.toml",    "device",                "places the OTA's devices only"),
]

SMALL = """
cell         = "{cell}"
ports        = [{ports}]
finger_width = 2.0

[[device]]
name    = "{device}"
type    = "nfet"
fingers = 2
length  = 4
nets    = {{ drain = "{drain}", gate = "{gate}", source = "vss", body = "vss" }}
"""


def small(tmp_path, cell="small", ports=("out", "inp", "vss"), device="m1", drain="out", gate="inp"):
    path = tmp_path / "design.toml"
    path.write_text(SMALL.format(cell=cell, ports=", ".join(f'"{port}"' for port in ports),
                                 device=device, drain=drain, gate=gate))
    return path


def draw(design, out, *options):
    return main(["draw", str(design), "--out", str(out), *options])


def subcircuit_line(out, cell):
    return (out / "spice" / f"{cell}.spice").read_text().split(".subckt ")[1].splitlines()[0]


# ------------------------------------------------------------------------------
# Refused
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, key, reason", REFUSED)
def test_refused(tmp_path, monkeypatch, capsys, case, key, reason):
    monkeypatch.chdir(tmp_path)
    spec = CASES / case
    assert draw(spec, tmp_path / "build") == 2
    error = capsys.readouterr().err
    assert f"{spec}: {key}: " in error
    assert reason in error
    assert list(tmp_path.rglob("*")) == []
    assert list(tmp_path.parent.glob("evil.*")) == []


def test_every_case_is_used():
    names = [path.name for path in CASES.glob("*.toml") if not path.name.startswith("spec_")]
    assert sorted(names) == sorted(case for case, _, _ in REFUSED)


# ------------------------------------------------------------------------------
# Accepted
# ------------------------------------------------------------------------------

def test_longest_names(tmp_path):
    cell   = "humidity_charge_amplifier_stage1"
    device = "input_pair_left_half_cascode_top"
    net    = "folded_cascode_output_node_first"
    assert len(cell) == len(device) == len(net) == 32
    spec = small(tmp_path, cell=cell, ports=("out", net, "vss"), device=device, gate=net)
    assert draw(spec, tmp_path / "build", "--no-layout") == 0
    assert subcircuit_line(tmp_path / "build", cell) == f"{cell} out {net} vss"
    assert f"XM{device}_2 " in (tmp_path / "build" / "spice" / f"{cell}.spice").read_text()


def test_digits_and_underscores(tmp_path):
    spec = small(tmp_path, cell="amp2_stage_1", ports=("out_1", "in2", "vss"), device="m1_a", drain="out_1", gate="in2")
    assert draw(spec, tmp_path / "build", "--no-layout") == 0
    assert subcircuit_line(tmp_path / "build", "amp2_stage_1") == "amp2_stage_1 out_1 in2 vss"


def test_unique_ports_in_any_order(tmp_path):
    spec = small(tmp_path, ports=("vss", "inp", "out"))
    assert draw(spec, tmp_path / "build", "--no-layout") == 0
    assert subcircuit_line(tmp_path / "build", "small") == "small vss inp out"


def test_sized_ota(tmp_path, sized_design):
    out = tmp_path / "build"
    assert draw(sized_design, out) == 0
    assert sorted(path.relative_to(out).as_posix() for path in out.rglob("*.*")) == [
        "gds/chargeamp_ota.gds", "lef/chargeamp_ota.lef", "spice/chargeamp_ota.spice"]
    assert subcircuit_line(out, "chargeamp_ota") == "chargeamp_ota vdd vss inp inn out ibias"
    lef = (out / "lef" / "chargeamp_ota.lef").read_text()
    pins = [line.split()[1] for line in lef.splitlines() if line.startswith("  PIN ")]
    assert pins == ["vdd", "vss", "inp", "inn", "out", "ibias"]


def test_port_order_binds_the_ota_only(tmp_path, sized_design):
    text = sized_design.read_text().replace('"chargeamp_ota"', '"chargeamp_ota2"', 1)
    text = text.replace('"inp", "inn", "out", "ibias"]', '"ibias", "out", "inn", "inp"]', 1)
    spec = tmp_path / "ota2.toml"
    spec.write_text(text)
    assert draw(spec, tmp_path / "build", "--no-layout") == 0
    assert subcircuit_line(tmp_path / "build", "chargeamp_ota2") == "chargeamp_ota2 vdd vss ibias out inn inp"


def test_failing_layout_writes_nothing(tmp_path, monkeypatch, sized_design):
    import hastesizer.lef

    def refuse(*arguments):
        raise hastesizer.lef.LefError("no label on metal for ibias")

    monkeypatch.setattr(hastesizer.lef, "lef_text", refuse)
    with pytest.raises(hastesizer.lef.LefError):
        draw(sized_design, tmp_path / "build")
    assert list(tmp_path.rglob("*")) == []
