# ------------------------------------------------------------------------------
# settle.py    Settling time of the stretched transfer phase
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runner  # noqa: E402

DECK       = Path(__file__).resolve().parent / "settle.sp"
FIT_START  = 10e-6          # s after the phi_t edge
FIT_END    = 20e-6
BAND       = 1e-3           # of the transfer step
STEP_MIN   = 1e-6           # V, below which no band can be drawn
DRIFT_MAX  = 30.0           # uV/us, three times the junction leakage's drift at 125 C


class SettleError(runner.BenchError):
    pass


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file."""
    times, values = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise SettleError(f"{path}:{number}: expected a time and a value, got {line!r}") from None
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise SettleError(f"{path}: no waveform")
    return times, values


def settling(times, values, edge, held):
    """Settling time from the edge, drift in uV/us and the fitted end value.

    The settled trajectory is the straight line fitted to the output from
    FIT_START to FIT_END after the edge, so that leakage drift is not read as
    settling. The time is the last at which the output lies farther from that
    line than BAND of the step from the held value to the line's end."""
    if times[-1] < edge + FIT_END * (1 - 1e-6):
        raise SettleError(f"the waveform ends at {times[-1]:.4g} s, before the fit window closes at "
                          f"{edge + FIT_END:.4g} s")
    window = [(time - edge, value) for time, value in zip(times, values)
              if FIT_START <= time - edge <= FIT_END * (1 + 1e-9)]
    if len(window) < 10:
        raise SettleError(f"only {len(window)} points lie in the fit window")
    count = len(window)
    mean_time = sum(time for time, _ in window) / count
    mean_value = sum(value for _, value in window) / count
    spread = sum((time - mean_time) ** 2 for time, _ in window)
    slope = sum((time - mean_time) * (value - mean_value) for time, value in window) / spread

    def line(time):
        return mean_value + slope * (time - mean_time)

    end = line(FIT_END)
    if abs(end - held) < STEP_MIN:
        raise SettleError("the transfer moved the output by nothing, so no band can be drawn")
    band = BAND * abs(end - held)
    last = 0.0
    for time, value in zip(times, values):
        if time >= edge and abs(value - line(time - edge)) > band:
            last = time - edge
    # A slope of 1 V/s is 1 uV/us.
    return last, slope, end


def check_drift(drift):
    if abs(drift) > DRIFT_MAX:
        raise SettleError(f"the output drifts {drift:.3g} uV/us, past {DRIFT_MAX:g} uV/us, so a slow "
                          f"settling tail may hide in the fitted line")


def main():
    corner = runner.setting("CORNER")
    low, high = runner.sized_range(corner)
    netlist = runner.netlist()
    folder = Path(runner.setting("DIR"))
    worst = None
    for name, sense in (("minus", -1), ("plus", 1)):
        log = runner.simulate(f"settle_{name}", netlist, runner.body(DECK),
                              (("sense", sense), ("range_low", low), ("range_high", high)))
        held, low_seen, high_seen, transfer = runner.need(runner.values(log), "held_v", "out_min_v",
                                                          "out_max_v", "transfer")
        times, values = read_waveform(folder / "settle_out")
        time, drift, end = settling(times, values, transfer, held)
        runner.show({"out_min_v": low_seen, "out_max_v": high_seen, f"step_{name}_mv": (end - held) * 1e3,
                     "drift_uv_per_us": drift})
        check_drift(drift)
        worst = time if worst is None else max(worst, time)
    runner.show({"t_settle_us": worst * 1e6})


if __name__ == "__main__":
    runner.guarded(main)
