# ------------------------------------------------------------------------------
# offset.py    Residual offset of one mismatch sample, in fF
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runner  # noqa: E402

DECK     = Path(__file__).resolve().parent / "offset.sp"
STEP     = 50e-15    # dC of the second run
SWING    = 0.45      # most that the four steps of the second run may move out, V
CYCLES   = 4       # cycles a run, as offset.sp runs them
RUNS     = ("zero", "step")


def step_capacitance(integrator, vdd):
    """dC of the second run: STEP, or less where four of its steps would move out by more than SWING."""
    return min(STEP, SWING * integrator / (CYCLES * vdd))


def figures(found, step):
    """Offset in fF and gain in mV/fF from the two runs' mean steps; the gain is negative,
    since a positive dC drives out down."""
    zero, stepped = runner.need(found, *(f"{run}_step_v" for run in RUNS))
    gain = (stepped - zero) / (step * 1e15)
    if abs(gain) < 1e-6:
        raise runner.BenchError(f"the output stepped by {gain * 1e3:.3g} mV/fF, so no offset can be referred to it")
    return {"c_offset_ff": zero / gain, "g_mv_per_ff": gain * 1e3,
            "step_zero_mv": zero * 1e3, "step_plus_mv": stepped * 1e3}


def main():
    corner = runner.setting("CORNER")
    low, high = runner.sized_range(corner)
    record = runner.record()
    if "offset" not in record:
        raise runner.BenchError("the predictions hold no offset budget, which names the corner of C0; run make")
    typical, _ = runner.entry(record["offset"]["corner"])
    reference = record["bench"]["reference_units"] * typical["mim_unit_f"]
    integrator = record["bench"]["integrator_units"] * typical["mim_unit_f"]
    step = step_capacitance(integrator, typical["vdd_v"])
    log = runner.simulate("offset", runner.netlist(), runner.body(DECK),
                          (("reference", reference), ("step", step), ("range_low", low), ("range_high", high)))
    found = runner.values(log)
    lows = runner.need(found, *(f"{run}_min_v" for run in RUNS))
    highs = runner.need(found, *(f"{run}_max_v" for run in RUNS))
    runner.show({"out_min_v": min(lows), "out_max_v": max(highs)} | figures(found, step))


if __name__ == "__main__":
    runner.guarded(main)
