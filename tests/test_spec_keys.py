# ------------------------------------------------------------------------------
# test_spec_keys.py    Every specification key changes the design or is refused
# ------------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import pytest

from hastesizer import sizer
from hastesizer.cli import _work
from hastesizer.netlist import bench_text
from hastesizer.passives import unit_side
from hastesizer.spec import OPTIONAL, SECTIONS, SpecError, load_spec

ROOT    = Path(__file__).resolve().parents[1]
SPEC    = ROOT / "specs" / "humidity_frontend.toml"
LIMITS  = ROOT / "signoff" / "chargeamp.limits.toml"
OTHER   = Path(__file__).resolve().parent / "cases" / "sizer" / "low_supply.limits.toml"


def changed(tmp_path, key, value):
    """The default specification with one key's value replaced, written beside the test."""
    text = SPEC.read_text().replace('"../signoff/chargeamp.limits.toml"', f'"{LIMITS}"')
    name = key.split(".")[-1]
    pattern = re.compile(rf"^({re.escape(name)}\s*=\s*)(.*?)(\s*#.*)?$", re.MULTILINE)
    assert len(pattern.findall(text)) == 1, key
    text = pattern.sub(lambda match: f"{match.group(1)}{value}", text)
    path = tmp_path / "changed.toml"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Effects
# ------------------------------------------------------------------------------
# Each takes the default and the changed specification and the default sizing, and
# gives what the change must move: a prediction at tt from the sized points, the
# bench include, the row targets, the tables to build or the design's currents.

def _predicted(spec, sizing, build_folder):
    corner = spec.limits.corner("tt")
    prediction = sizer.predict(spec, sizing.points, sizer.Tables(spec, build_folder / "tables"), corner,
                               sizing.predictions["tt"].passive)
    return (prediction.range, prediction.load, prediction.block_settling, prediction.beta)


def _include(spec, sizing, build_folder):
    return bench_text(dataclasses.replace(sizing, spec=spec)).split("* Sized from", 1)[1].split("\n", 1)[1]


def _targets(spec, sizing, build_folder):
    return [target for *_, target, _ in sizer._row_checks(spec)]


def _tables(spec, sizing, build_folder):
    return _work(spec)


def _currents(spec, sizing, build_folder):
    points = sizer.design_points(spec, sizing.knobs, sizing.design.device("tail").fingers,
                                 sizing.points["in_a"].density)
    return {name: point.current for name, point in points.items()}


def _unit(spec, sizing, build_folder):
    corner = spec.limits.corner("tt")
    return unit_side(spec.model_library, corner, spec.capacitors.mim_unit, build_folder / "keys" / "mim")


def _corners(spec, sizing, build_folder):
    return [(row.name, row.minimum, row.maximum) for row in spec.limits.rows]


EFFECTS = {
    "capacitors.sensor_base":      ('"450 fF"',        _predicted),
    "capacitors.mim_unit":         ('"200 fF"',        _unit),
    "capacitors.reference_units":  ("3",               _predicted),
    "capacitors.integrator_units": ("8",               _predicted),
    "capacitors.comparator":       ('"80 fF"',         _predicted),
    "capacitors.output_stray":     ('"40 fF"',         _predicted),
    "sensor.delta_min":            ('"-150 fF"',       _predicted),
    "sensor.delta_max":            ('"150 fF"',        _predicted),
    "clock.frequency":             ('"150 kHz"',       _include),
    "clock.phase":                 ('"2.2 us"',        _targets),
    "clock.non_overlap":           ('"40 ns"',         _include),
    "clock.plate_delay":           ('"150 ns"',        _predicted),
    "bias.common_mode":            ("0.52",            _predicted),
    "bias.reference":              ('"0.6 uA"',        _currents),
    "margins.binding":             ('"25 %"',          _targets),
    "margins.gain":                ('"8 dB"',          _targets),
    "topology.device_finger":      ('"3 um"',          _tables),
    "topology.switch_finger":      ('"0.5 um"',        _tables),
    "limits":                      (f'"{OTHER}"',      _corners),
}

# Keys with a single allowed value, or a kit that is not on this machine.
REFUSED = {
    "topology.ota":        ('"telescopic"',   "expected one of folded_cascode"),
    "topology.input_pair": ('"nfet"',         "a pfet input pair only"),
    "topology.switch":     ('"single_nfet"',  "expected one of transmission_gate"),
    "kit":                 ('"nokit"',        "no kit nokit under $PDK_ROOT"),
}


def test_every_key_is_followed():
    keys = {f"{section}.{field}" for section, fields in SECTIONS.items() for field in fields}
    assert set(EFFECTS) | set(REFUSED) | set(OPTIONAL) == keys | {"kit", "limits", "crossing"}


@pytest.mark.parametrize("key", sorted(EFFECTS))
def test_key_changes_the_design(key, tmp_path, sizing, build_folder):
    value, effect = EFFECTS[key]
    default = load_spec(SPEC)
    other = load_spec(changed(tmp_path, key, value))
    assert effect(other, sizing, build_folder) != effect(default, sizing, build_folder)


@pytest.mark.parametrize("key", sorted(REFUSED))
def test_key_is_refused(key, tmp_path):
    value, reason = REFUSED[key]
    path = changed(tmp_path, key, value)
    with pytest.raises(SpecError) as refusal:
        load_spec(path)
    assert str(refusal.value).startswith(f"{path}: {key}: ") and reason in str(refusal.value)


def test_crossings_change_the_tables(tmp_path, sizing, build_folder):
    text = SPEC.read_text().replace('"../signoff/chargeamp.limits.toml"', f'"{LIMITS}"')
    text = re.sub(r'^    \{ name = "sf".*\n', "", text, flags=re.MULTILINE)
    path = tmp_path / "fewer.toml"
    path.write_text(text)
    assert _tables(load_spec(path), sizing, build_folder) != _tables(load_spec(SPEC), sizing, build_folder)
