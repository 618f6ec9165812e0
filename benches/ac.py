# ------------------------------------------------------------------------------
# ac.py    Open-loop gain of the OTA at VCM and both end points
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runner  # noqa: E402

DECK      = Path(__file__).resolve().parent / "ac.sp"
PLACEMENT = 2e-3            # V, most that out may stand off its set point


def gains(found, ends):
    """The three gains and their least, after holding out to each set point."""
    for label, wanted in zip(("low", "high"), ends):
        placed = found[f"out_{label}_v"]
        if abs(placed - wanted) > PLACEMENT:
            raise runner.BenchError(f"out stood at {placed:.4f} V, not at the {label} end point of {wanted:.4f} V")
    figures = {name: found[name] for name in ("gain_vcm_db", "gain_low_db", "gain_high_db")}
    return figures | {"gain_db": min(figures.values())}


def main():
    corner = runner.setting("CORNER")
    ends = runner.end_points(corner)
    log = runner.simulate("ac", runner.netlist(), runner.body(DECK),
                          (("end_low", ends[0]), ("end_high", ends[1])))
    found = runner.values(log)
    runner.need(found, "gain_vcm_db", "gain_low_db", "gain_high_db", "ugf_mhz", "out_vcm_v", "out_low_v",
                "out_high_v")
    runner.show({"out_vcm_v": found["out_vcm_v"], "out_low_v": found["out_low_v"], "out_high_v": found["out_high_v"]}
                | gains(found, ends) | {"ugf_mhz": found["ugf_mhz"]})


if __name__ == "__main__":
    runner.guarded(main)
