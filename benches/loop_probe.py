# ------------------------------------------------------------------------------
# loop_probe.py    Transfer-loop phase margin by Tian's probe
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runner  # noqa: E402

DECK   = Path(__file__).resolve().parent / "loop.sp"
MOS    = ("nfet", "pfet")
BREAK  = "sum"


def probed(text, top="chargeamp"):
    """The block with the gates on sum moved to sum_gate and Tian's probe between them."""
    ports, lines = runner.flatten(text, top)
    changed, moved = [], 0
    for line in lines:
        words = line.split()
        nets, model = runner.terminals(words)
        if any(kind in model.lower() for kind in MOS) and len(nets) == 4 and nets[1] == BREAK:
            words[2] = f"{BREAK}_gate"
            moved += 1
        changed.append(" ".join(words))
    if not moved:
        raise runner.BenchError(f"no device of the block has its gate on {BREAK}")
    changed += [f"vprobe {BREAK}_gate {BREAK} dc 0 ac 1", f"iprobe 0 {BREAK}_gate dc 0 ac 0"]
    return runner.subcircuit_text(top, ports, changed), moved


def main():
    netlist, moved = probed(runner.netlist())
    log = runner.simulate("loop", netlist, runner.body(DECK))
    found = runner.values(log)
    margin, ugf, low = runner.need(found, "pm_deg", "loop_ugf_mhz", "low_gain_db")
    if low < 20:
        runner.fail(f"the loop gain at 1 Hz is {low:.3g} dB, so the probe is not in a closed loop")
    runner.show({"probed_gates": moved, "low_gain_db": low, "pm_deg": margin, "loop_ugf_mhz": ugf})


if __name__ == "__main__":
    runner.guarded(main)
