# ------------------------------------------------------------------------------
# test_report.py    Sizing report of a build and the block report's offset
# ------------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import pytest

from hastesizer import sizer
from hastesizer.report import report_text, settling_words, unpredicted_lines, worst


@pytest.mark.parametrize("values", [{"tt": 1.0, "ss_hot": 2.0}, {"ss_hot": 2.0, "tt": 1.0}])
def test_worst_in_both_orders(values):
    assert worst(values, minimum=0.5) == "tt"
    assert worst(values, minimum=None) == "ss_hot"


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError, match="no corner"):
        worst({}, minimum=None)


def test_report_of_the_default_design(sizing):
    text = report_text(sizing)
    assert text.startswith("<!-- sizing_report.md, written by hastesizer build from ")
    assert "generated, not edited" in text.splitlines()[0]
    rows = [line for line in text.splitlines()
            if line.startswith("| ") and (" at most " in line or " at least " in line)]
    assert len(rows) == len(list(sizer._row_checks(sizing.spec)))

    # supply at its worst corner, and its margin by hand
    supply = max(sizing.predictions.values(), key=lambda prediction: prediction.supply)
    share = (8e-6 / supply.supply - 1) * 100
    assert (f"| supply_current | at most 10 uA | 8 uA | {supply.corner.name} | {supply.supply * 1e6:.4g} uA | "
            f"{share:+.1f} % |") in text
    for name in sizing.predictions:
        assert f"The operating point of every device at {name}," in text
    for device in sizing.design.devices:
        assert text.count(f"\n| {device.name} | {device.fingers} | ") == len(sizing.predictions)


def test_report_says_why(sizing):
    text = report_text(sizing)
    for part in ("Pair and tail", "Sinks", "Folding cascodes and top sources", "vbp1 bias branch", "vbp2 bias branch",
                 "vbn2 bias branch", "NMOS output stack", "PMOS output stack", "vbn2 chain", "Start-up device"):
        assert text.count(f"\n| {part} | ") == 1, part
    assert f"| Pair and tail | {sizing.design.device('in_a').fingers} fingers a side" in text
    assert f"ugf at {sizing.sizing_corner}, the corner that asks for the most current" in text
    for note in sizing.notes:
        assert f"\n- {note}\n" in text
    for name in sizing.crossings:
        assert text.count(f"\n| {name} | ") == 1
    for key, reason in sizing.supply_reasons.items():
        assert f"the least supply, since one step lower misses {reason} |" in text, key
    assert "\n- offset (offset.c_offset_ff, 30 samples): predicted as the budget of Section 5, not checked\n" in text
    total = sizing.offset.total * 1e15
    assert f"\n| Mean and 3 sigma | {total:.3g} fF |\n" in text
    assert "\n- start_up (startup.t_start_us): not checked by the sizer\n" in text


def test_rows_without_a_prediction(sizing):
    lines = unpredicted_lines(sizing.spec)
    assert "- charge_transfer (transfer.charge_error_pct): not checked by the sizer" in lines
    assert "- charge_transfer_mc (transfer.charge_error_pct): not checked by the sizer" in lines
    assert "- dc_gain_mc (ac.gain_db, 30 samples): predicted without mismatch only" in lines
    assert not any(line.startswith(("- dc_gain ", "- ugf ", "- psrr", "- area", "- noise")) for line in lines)


@pytest.mark.parametrize("frequency, phase, binding", [
    (200e3, 2.45e-6, "the clock's phase, less the plate delay and two switch edges, binds, at 2.344 us against "
                     "2.5 us"),
    (100e3, 4.95e-6, "the limits file's row binds, at 2.5 us against 4.844 us"),
])
def test_settling_names_the_limit_that_binds(sizing, frequency, phase, binding):
    spec = sizing.spec
    spec = dataclasses.replace(spec, clock=dataclasses.replace(spec.clock, frequency=frequency, phase=phase))
    assert settling_words(spec) == f"Of the two limits on settling, {binding}."


# ------------------------------------------------------------------------------
# Offset budget against the block report
# ------------------------------------------------------------------------------
# The block report, Section 7.3, allows the predicted offset and the 30 samples of
# signoff to differ by a factor of 2 either way.

BLOCK_REPORT = Path(__file__).resolve().parents[1] / "doc" / "block_report.rst"
FACTOR       = 2.0


def report_offsets(text):
    """The row's figure of the 30 samples and the predicted mean and 3 sigma, in fF, as
    the block report's tables give them."""
    measured = re.search(r"^Mean and 3 sigma, the row \(fF\)\s+(\S+) to (\S+)$", text, re.MULTILINE)
    predicted = re.search(r"^Mean and 3 sigma\s+(\S+) fF$", text, re.MULTILINE)
    if not measured or not predicted:
        raise ValueError("the block report holds no offset figures of the 30 samples and the budget")
    return max(abs(float(value)) for value in measured.groups()), float(predicted.group(1))


def offsets_agree(measured, predicted):
    return measured / FACTOR <= predicted <= measured * FACTOR


def test_offset_budget_against_the_report():
    measured, predicted = report_offsets(BLOCK_REPORT.read_text())
    assert (measured, predicted) == (0.355, 0.446)
    assert offsets_agree(measured, predicted)


@pytest.mark.parametrize("measured, predicted, agree", [(0.355, 0.709, True), (0.355, 0.711, False),
                                                        (0.709, 0.355, True), (0.711, 0.355, False)])
def test_offset_factor_just_inside_and_past(measured, predicted, agree):
    assert offsets_agree(measured, predicted) == agree


def test_report_without_offset_figures_fails():
    with pytest.raises(ValueError, match="no offset figures"):
        report_offsets("Mean and 3 sigma, the row (fF)          -0.355 to 0.317\n")
