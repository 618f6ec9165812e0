# ------------------------------------------------------------------------------
# test_spec.py    Specification files that load and that are refused
# ------------------------------------------------------------------------------

import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from hastesizer.spec import Corner, SpecError, load_limits, load_spec

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).resolve().parent / "cases"
DEFAULT = ROOT / "specs" / "humidity_frontend.toml"
LIMITS  = ROOT / "signoff" / "chargeamp.limits.toml"

OUTSIDE = "lies outside"
BASE    = "not below the sensor's base value"
ORDER   = "not below delta_max"
PERIOD  = "longer than the period"
PLATE   = "not shorter than the phase"
ZERO    = "is zero"
BELOW   = "less than 1"
GRID    = "off the 0.005 um manufacturing grid"

REFUSED = [
    ("spec_garbled.toml",                   None,                          "not valid TOML"),
    ("spec_unknown_key.toml",               "clock.jitter",                "unknown key"),
    ("spec_missing_cint.toml",              "capacitors.integrator_units", "missing"),
    ("spec_section_not_table.toml",         "margins",                     "expected a table"),
    ("spec_wrong_type.toml",                "capacitors.reference_units",  "expected a whole number"),
    ("spec_zero_units.toml",                "capacitors.integrator_units", BELOW),
    ("spec_string_number.toml",             "bias.common_mode",            "expected a number"),
    ("spec_bool.toml",                      "bias.common_mode",            "a bool where"),
    ("spec_bare_number.toml",               "capacitors.sensor_base",      "bare number"),
    ("spec_wrong_unit.toml",                "capacitors.mim_unit",         "wrong unit"),
    ("spec_unreadable.toml",                "clock.phase",                 "cannot read"),
    ("spec_zero_capacitor.toml",            "capacitors.comparator",       ZERO),
    ("spec_negative_capacitor.toml",        "capacitors.mim_unit",         "is negative"),
    ("spec_delta_outside_base.toml",        "sensor.delta_max",            BASE),
    ("spec_delta_reversed.toml",            "sensor.delta_min",            ORDER),
    ("spec_phases_too_long.toml",           "clock.phase",                 PERIOD),
    ("spec_zero_non_overlap.toml",          "clock.non_overlap",           ZERO),
    ("spec_plate_late.toml",                "clock.plate_delay",           PLATE),
    ("spec_common_mode_high.toml",          "bias.common_mode",            OUTSIDE),
    ("spec_unknown_switch.toml",            "topology.switch",             "expected one of"),
    ("spec_nfet_pair.toml",                 "topology.input_pair",         "a pfet input pair only"),
    ("spec_finger_narrow.toml",             "topology.switch_finger",      OUTSIDE),
    ("spec_finger_mismatch.toml",           "topology.device_finger",      GRID),
    ("spec_nokit.toml",                     "kit",                         "no kit nokit under $PDK_ROOT"),
    ("spec_limits_missing.toml",            "limits",                      "no such file"),

    # crossings
    ("spec_crossing_not_array.toml",        "crossing",                    "expected an array of tables"),
    ("spec_crossing_missing_key.toml",      "crossing[3].cap",             "missing"),
    ("spec_crossing_unknown_key.toml",      "crossing[1].samples",         "unknown key"),
    ("spec_crossing_process.toml",          "crossing[2].process",         "expected one of"),
    ("spec_crossing_vdd_low.toml",          "crossing[0].vdd",             OUTSIDE),
    ("spec_crossing_vdd_high.toml",         "crossing[5].vdd",             OUTSIDE),
    ("spec_crossing_vdd_string.toml",       "crossing[4].vdd",             "expected a number"),
    ("spec_crossing_temp_cold.toml",        "crossing[5].temp",            OUTSIDE),
    ("spec_crossing_temp_hot.toml",         "crossing[1].temp",            OUTSIDE),
    ("spec_crossing_passives_unequal.toml", "crossing[4].cap",             "high differs from res low"),
    ("spec_crossing_duplicate.toml",        "crossing[4].name",            "ss_cold is already crossing 0"),
    ("spec_crossing_limits_corner.toml",    "crossing[2].name",            "tt is already a corner of the limits file"),
]

# field, a value just inside its limit, one just past it, the key and reason of the refusal
EDGES = [
    ("phase",           '"2.45 us"',  '"2.451 us"',  "clock.phase",                PERIOD),
    ("non_overlap",     '"50 ns"',    '"51 ns"',     "clock.phase",                PERIOD),
    ("frequency",       '"200 kHz"',  '"201 kHz"',   "clock.phase",                PERIOD),
    ("plate_delay",     '"2.44 us"',  '"2.45 us"',   "clock.plate_delay",          PLATE),
    ("non_overlap",     '"1 ns"',     '"0 ns"',      "clock.non_overlap",          ZERO),
    ("delta_max",       '"499 fF"',   '"500 fF"',    "sensor.delta_max",           BASE),
    ("delta_min",       '"-499 fF"',  '"-500 fF"',   "sensor.delta_min",           BASE),
    ("delta_min",       '"99 fF"',    '"100 fF"',    "sensor.delta_min",           ORDER),
    ("common_mode",     "0.525",      "0.526",       "bias.common_mode",           OUTSIDE),
    ("common_mode",     "0.5",        "0.499",       "bias.common_mode",           OUTSIDE),
    ("reference",       '"10 nA"',    '"9.9 nA"',    "bias.reference",             OUTSIDE),
    ("reference",       '"100 uA"',   '"101 uA"',    "bias.reference",             OUTSIDE),
    ("binding",         '"0 %"',      '"-1 %"',      "margins.binding",            OUTSIDE),
    ("binding",         '"100 %"',    '"101 %"',     "margins.binding",            OUTSIDE),
    ("gain",            '"0 dB"',     '"-0.1 dB"',   "margins.gain",               OUTSIDE),
    ("gain",            '"40 dB"',    '"40.1 dB"',   "margins.gain",               OUTSIDE),
    ("switch_finger",   '"0.42 um"',  '"0.41 um"',   "topology.switch_finger",     OUTSIDE),
    ("switch_finger",   '"100 um"',   '"101 um"',    "topology.switch_finger",     OUTSIDE),
    ("device_finger",   '"2.005 um"', '"2.004 um"',  "topology.device_finger",     GRID),
    ("switch_finger",   '"0.425 um"', '"0.421 um"',  "topology.switch_finger",     GRID),
    ("reference_units", "1",          "0",           "capacitors.reference_units", BELOW),
    ("comparator",      '"1 fF"',     '"0 fF"',      "capacitors.comparator",      ZERO),

    # plausible ranges
    ("sensor_base",     '"100 pF"',   '"100.1 pF"',  "capacitors.sensor_base",     OUTSIDE),
    ("sensor_base",     '"1.2 uF"',   None,          "capacitors.sensor_base",     OUTSIDE),
    ("mim_unit",        '"10 fF"',    '"9.9 fF"',    "capacitors.mim_unit",        OUTSIDE),
    ("mim_unit",        '"10 pF"',    '"10.1 pF"',   "capacitors.mim_unit",        OUTSIDE),
    ("comparator",      '"10 pF"',    '"10.1 pF"',   "capacitors.comparator",      OUTSIDE),
    ("comparator",      '"1 fF"',     '"0.99 fF"',   "capacitors.comparator",      OUTSIDE),
    ("output_stray",    '"0.1 fF"',   '"0.099 fF"',  "capacitors.output_stray",    OUTSIDE),
    ("output_stray",    '"10 pF"',    '"10.1 pF"',   "capacitors.output_stray",    OUTSIDE),
    ("reference_units", "64",         "65",          "capacitors.reference_units", OUTSIDE),
    ("integrator_units", "64",        "65",          "capacitors.integrator_units", OUTSIDE),
    ("non_overlap",     '"1 ns"',     '"0.99 ns"',   "clock.non_overlap",          OUTSIDE),
    ("plate_delay",     '"1 ns"',     '"0.99 ns"',   "clock.plate_delay",          OUTSIDE),
]

# Upper ends that the clock's own checks would refuse first, each with a period to match.
CLOCK_EDGES = [
    ("frequency", '"10 MHz"', '"10.1 MHz"', {"phase": '"45 ns"', "non_overlap": '"4 ns"', "plate_delay": '"10 ns"'}),
    ("frequency", '"1 kHz"',  '"0.99 kHz"', {"phase": '"490 us"', "non_overlap": '"5 us"'}),
    ("phase",     '"490 us"', '"501 us"',   {"frequency": '"1 kHz"', "non_overlap": '"5 us"'}),
    ("phase",     '"10 ns"',  '"9.9 ns"',   {"plate_delay": '"5 ns"'}),
    ("non_overlap", '"100 us"', '"101 us"', {"frequency": '"2 kHz"'}),
    ("plate_delay", '"100 us"', '"101 us"', {"frequency": '"2 kHz"', "phase": '"200 us"'}),
]

LIMITS_REFUSED = [
    ('vdd     = 3.0\n',          'vdd     = 3.0 V\n',        None,               "not valid TOML"),
    ('process = "ss"\n',         '',                         "corner[1].process", "missing"),
    ('process = "ss"\n',         'process = "sx"\n',         "corner[1].process", "expected one of"),
    ('vdd     = 3.0\n',          'vdd     = "3.0"\n',        "corner[1].vdd",     "expected a number"),
    ('res     = "high"\n',       'res     = "hot"\n',        "corner[1].res",     "expected one of"),
    ('name    = "ff_cold"\n',    'name    = "ss_hot"\n',     "corner[2].name",    "already corner 1"),
    ('name   = "ugf"\n',         'name   = "dc_gain"\n',     "spec[2].name",      "already row 1"),
    ('figure = "ac.gain_db"\n',  '',                         "spec[1].figure",    "missing"),
    ('samples   = 30\n',         'samples   = 30.5\n',       "spec[5].samples",   "expected a whole number"),
    ('stretch = true\n',         'stretch = "yes"\n',        "spec[14].stretch",  "expected true or false"),
    ('min    = 70\n',            'min    = true\n',          "spec[1].min",       "a bool where"),
]


def refusal(path):
    with pytest.raises(SpecError) as error:
        load_spec(path)
    return str(error.value)


def copied(tmp_path, text=None):
    text = DEFAULT.read_text() if text is None else text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace('"../signoff/chargeamp.limits.toml"', f'"{LIMITS}"'))
    return path


def edited(tmp_path, field, value):
    text, count = re.subn(rf"^{field}( *)= .*$", rf"{field}\g<1>= {value}", DEFAULT.read_text(), flags=re.M)
    assert count == 1
    return copied(tmp_path, text)


def crossing_edited(tmp_path, name, field, value, source=DEFAULT):
    text, count = re.subn(rf'^(    {{ name = "{name}",.*?\b{field} = )[^,}}]+?( *[,}}])', rf"\g<1>{value}\g<2>",
                          source.read_text(), flags=re.M)
    assert count == 1
    return copied(tmp_path, text)


def limits_edited(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "chargeamp.limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------------
# Default specification
# ------------------------------------------------------------------------------

def test_default():
    spec = load_spec(DEFAULT)
    assert spec.kit == "sky130A"
    assert spec.model_library.is_file()
    assert spec.capacitors.integrator == pytest.approx(1.5e-12)
    assert spec.capacitors.reference == pytest.approx(500e-15)
    assert spec.capacitors.comparator == pytest.approx(50e-15)
    assert (spec.sensor.delta_min, spec.sensor.delta_max) == pytest.approx((-100e-15, 100e-15))
    assert spec.clock.period == pytest.approx(5e-6)
    assert spec.clock.phase == pytest.approx(2.45e-6)
    assert spec.bias.common_mode == 0.5
    assert spec.bias.reference == pytest.approx(0.5e-6)
    assert spec.margins.binding == pytest.approx(0.2)
    assert spec.margins.gain_db == 6.0
    assert (spec.topology.device_finger, spec.topology.switch_finger) == (2.0, 0.42)


def test_default_crossings():
    crossings = load_spec(DEFAULT).crossings
    assert [(crossing.name, crossing.process, crossing.vdd, crossing.temp, crossing.res, crossing.cap)
            for crossing in crossings] == [
        ("ss_cold",     "ss", 3.0, -40, "nom",  "nom"),
        ("ff_hot",      "ff", 3.0, 125, "nom",  "nom"),
        ("sf",          "sf", 3.0, 27,  "nom",  "nom"),
        ("fs",          "fs", 3.0, 27,  "nom",  "nom"),
        ("ss_cap_low",  "ss", 3.0, 125, "low",  "low"),
        ("ff_cap_high", "ff", 3.6, -40, "high", "high"),
    ]
    assert all(isinstance(crossing, Corner) for crossing in crossings)


def test_default_limits():
    limits = load_spec(DEFAULT).limits
    assert [corner.name for corner in limits.corners] == ["tt", "ss_hot", "ff_cold"]
    hot = limits.corner("ss_hot")
    assert (hot.process, hot.vdd, hot.temp, hot.res, hot.cap) == ("ss", 3.0, 125, "high", "high")
    assert (limits.corner("tt").res, limits.corner("tt").cap) == ("nom", "nom")
    gain = limits.row("dc_gain")
    assert (gain.minimum, gain.maximum, gain.samples, gain.stretch) == (70, None, None, False)
    offset = limits.row("offset")
    assert (offset.samples, offset.statistic) == (30, "3sigma")
    assert limits.row("noise").stretch and limits.row("supply_current_mc").about == ""
    with pytest.raises(KeyError):
        limits.corner("ss_cold")
    with pytest.raises(KeyError):
        limits.row("slew")


def test_spec_is_frozen():
    spec = load_spec(DEFAULT)
    with pytest.raises(dataclasses.FrozenInstanceError):
        spec.kit = "nokit"
    with pytest.raises(dataclasses.FrozenInstanceError):
        spec.clock.phase = 2.5e-6


@pytest.mark.parametrize("field, value, attribute, expected", [
    ("reference", '"500 nA"',  ("bias", "reference"),      0.5e-6),
    ("frequency", '"0.2 MHz"', ("clock", "frequency"),     200e3),
    ("mim_unit",  '"0.25pF"',  ("capacitors", "mim_unit"), 250e-15),
    ("delta_max", '"+.1 pF"',  ("sensor", "delta_max"),    100e-15),
    ("sensor_base", '"1.2e-12 F"', ("capacitors", "sensor_base"), 1.2e-12),
    ("reference", '"0.5 \u00b5A"', ("bias", "reference"),     0.5e-6),
    ("reference", '"0.5 \u03bcA"', ("bias", "reference"),     0.5e-6),
    ("frequency", '"2E5 Hz"',  ("clock", "frequency"),     200e3),
])
def test_quantity_spellings(tmp_path, field, value, attribute, expected):
    section, name = attribute
    spec = load_spec(edited(tmp_path, field, value))
    assert getattr(getattr(spec, section), name) == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Refused specifications
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, key, reason", REFUSED)
def test_refused(case, key, reason):
    spec = CASES / case
    message = refusal(spec)
    assert message.startswith(f"{spec}: {key}: " if key else f"{spec}: ")
    assert reason in message


def test_reasons_tell_faults_apart():
    for case, _, reason in REFUSED:
        message = re.sub(r"\S+\.toml", "", refusal(CASES / case))
        others = {other for _, _, other in REFUSED if other != reason}
        assert [other for other in others if other in message] == []


def test_every_spec_case_is_used():
    assert sorted(path.name for path in CASES.glob("spec_*")) == sorted(case for case, _, _ in REFUSED)


@pytest.mark.parametrize("field, inside, past, key, reason", EDGES)
def test_edges(tmp_path, field, inside, past, key, reason):
    if past is None:
        inside, past = '"500 fF"', inside
    load_spec(edited(tmp_path, field, inside))
    spec = edited(tmp_path, field, past)
    message = refusal(spec)
    assert message.startswith(f"{spec}: {key}: ")
    assert reason in message


def _clock(tmp_path, others, field, value):
    text = DEFAULT.read_text()
    for name, setting in {**others, field: value}.items():
        text, count = re.subn(rf"^{name}( *)= .*$", rf"{name}\g<1>= {setting}", text, flags=re.M)
        assert count == 1
    return copied(tmp_path, text)


@pytest.mark.parametrize("field, inside, past, others", CLOCK_EDGES)
def test_clock_ranges(tmp_path, field, inside, past, others):
    load_spec(_clock(tmp_path, others, field, inside))
    spec = _clock(tmp_path, others, field, past)
    message = refusal(spec)
    assert message.startswith(f"{spec}: clock.{field}: ") and OUTSIDE in message


def test_missing_file(tmp_path):
    assert refusal(tmp_path / "none.toml") == f"{tmp_path / 'none.toml'}: no such file"


@pytest.mark.parametrize("value", ["0.499", "0.526"])
def test_common_mode_refusal_names_the_rows_and_corners(tmp_path, value):
    # findings Y1 and Z6: the range is the one that sizes for the default sensor
    spec = edited(tmp_path, "common_mode", value)
    message = refusal(spec)
    assert message.startswith(f"{spec}: bias.common_mode: {value} lies outside 0.5 to 0.525, the range in which ")
    assert "the row dc_gain misses its design target at ss_hot" in message
    assert "the row phase_margin_sample lies more than 3 deg from ngspice at ff_cold" in message


def test_folder_as_specification(tmp_path):
    assert refusal(tmp_path) == f"{tmp_path}: a folder, not a file"


def test_unknown_key_lists_the_keys_of_its_table(tmp_path):
    spec = copied(tmp_path, DEFAULT.read_text().replace("common_mode = ", "commonmode = "))
    assert refusal(spec) == f"{spec}: bias.commonmode: unknown key; the keys of bias are common_mode and reference"
    spec = copied(tmp_path, "seed = 1\n" + DEFAULT.read_text())
    message = refusal(spec)
    assert message.startswith(f"{spec}: seed: unknown key; the file's keys are kit, limits, ")
    assert message.endswith(" and crossing")


@pytest.mark.parametrize("written", ['"500 FF"', '"0.5 Pf"', '"500 fff"'])
def test_unit_in_another_case_names_the_prefixes(tmp_path, written):
    message = refusal(edited(tmp_path, "sensor_base", written))
    assert "capacitors.sensor_base: wrong unit" in message
    assert message.endswith("expected F with an optional prefix, one of f, p, n, u, \u00b5, m, k, M or G, "
                            "in this case")


def test_device_finger_range_before_grid(tmp_path):
    spec = edited(tmp_path, "device_finger", '"0.413 um"')
    assert refusal(spec).startswith(f"{spec}: topology.device_finger: 0.413 um {OUTSIDE}")


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("field, value, expected", [
    ("vdd",  "3.0", 3.0),
    ("vdd",  "3.6", 3.6),
    ("temp", "-40", -40.0),
    ("temp", "125", 125.0),
])
def test_crossing_edges_load(tmp_path, field, value, expected):
    spec = load_spec(crossing_edited(tmp_path, "sf", field, value))
    assert getattr(spec.crossings[2], field) == expected


@pytest.mark.parametrize("res, cap", [("low", "high"), ("high", "low"), ("nom", "low"), ("low", "nom")])
def test_crossing_passives_unequal_either_way(tmp_path, res, cap):
    path = crossing_edited(tmp_path, "sf", "res", f'"{res}"')
    path = crossing_edited(tmp_path, "sf", "cap", f'"{cap}"', path)
    assert refusal(path).startswith(f"{path}: crossing[2].cap: {cap} differs from res {res}")


@pytest.mark.parametrize("case, text", [
    ("spec_crossing_vdd_low.toml",   f"2.999 V {OUTSIDE} 3.0 V to 3.6 V"),
    ("spec_crossing_vdd_high.toml",  f"3.601 V {OUTSIDE} 3.0 V to 3.6 V"),
    ("spec_crossing_temp_cold.toml", f"-40.1 C {OUTSIDE} -40 C to 125 C"),
    ("spec_crossing_temp_hot.toml",  f"125.1 C {OUTSIDE} -40 C to 125 C"),
])
def test_crossing_range_named(case, text):
    assert text in refusal(CASES / case)


@pytest.mark.parametrize("field, value, key, reason", [
    ("vdd",  "true",      "crossing[2].vdd",  "a bool where a number belongs"),
    ("temp", '"27 C"',    "crossing[2].temp", "expected a number"),
    ("res",  '"typical"', "crossing[2].res",  "expected one of high, low, nom"),
    ("cap",  "0",         "crossing[2].cap",  "expected one of high, low, nom"),
])
def test_crossing_garbled(tmp_path, field, value, key, reason):
    path = crossing_edited(tmp_path, "sf", field, value)
    assert refusal(path).startswith(f"{path}: {key}: {reason}")


def test_crossing_not_a_table(tmp_path):
    path = copied(tmp_path, DEFAULT.read_text().replace("crossing = [\n", 'crossing = [\n    "ss_cold",\n'))
    assert refusal(path) == f"{path}: crossing[0]: expected a table"


def test_crossing_name_checked(tmp_path):
    path = copied(tmp_path, DEFAULT.read_text().replace('name = "sf", ', 'name = "SF", '))
    assert refusal(path).startswith(f"{path}: crossing[2].name: expected a lowercase letter")


def test_crossings_may_be_absent(tmp_path):
    text, count = re.subn(r"^crossing = \[\n.*?^\]\n", "", DEFAULT.read_text(), flags=re.M | re.S)
    assert count == 1 and "crossing" not in tomllib.loads(text)
    assert load_spec(copied(tmp_path, text)).crossings == ()


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert refusal(DEFAULT).startswith(f"{DEFAULT}: kit: PDK_ROOT is not set")


def test_kit_without_models(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert refusal(DEFAULT).startswith(f"{DEFAULT}: kit: no kit sky130A under $PDK_ROOT")


def test_model_library_under_pdk_root(tmp_path, monkeypatch):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.touch()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert load_spec(DEFAULT).model_library == library


# ------------------------------------------------------------------------------
# Limits file
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, key, reason", LIMITS_REFUSED)
def test_limits_refused(tmp_path, old, new, key, reason):
    path = limits_edited(tmp_path, old, new)
    with pytest.raises(SpecError) as error:
        load_limits(path)
    assert str(error.value).startswith(f"{path}: {key}: " if key else f"{path}: ")
    assert reason in str(error.value)


def test_limits_missing(tmp_path):
    with pytest.raises(SpecError, match="no such file"):
        load_limits(tmp_path / "chargeamp.limits.toml")


def test_limits_without_corners(tmp_path):
    path = tmp_path / "chargeamp.limits.toml"
    path.write_text('kind = "analog"\nkit  = "sky130"\ncorner = []\n')
    with pytest.raises(SpecError, match=re.escape(f"{path}: corner: expected at least one")):
        load_limits(path)


def test_limits_keys_left_alone(tmp_path):
    path = limits_edited(tmp_path, 'process = "tt"\n', 'process = "tt"\nowner   = "signoff"\n')
    assert load_limits(path).corner("tt").process == "tt"
