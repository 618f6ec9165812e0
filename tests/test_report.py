# ------------------------------------------------------------------------------
# test_report.py    Sizing report of a build
# ------------------------------------------------------------------------------

import pytest

from hastesizer import sizer
from hastesizer.report import report_text, worst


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
