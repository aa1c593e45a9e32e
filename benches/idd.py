#!/usr/bin/env python3
import re
import sys
from pathlib import Path

from command_deck import BenchError, run_ngspice as run_deck

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from measure.post import RecordError, rusage  # noqa: E402

TICK = 31.25e-9
FRAME = 12              # samples in the phase generator's frame
LINES = 55
LINE_LOAD = "20f"       # a shifter's input (lv inverter and hv q pull-down gates) and its wire

# The channel runs with the d_cosim phase generator, so its supplies carry every analog device and
# every shifter. The phase generator's own vddd current comes from its standard-cell netlist at
# transistor level, in a deck of its own with the same clock and mode and each line loaded as a
# shifter input loads it: with the channel around it the standard cells cost about 800 CPU s per
# simulated us and stop with a timestep too small.
CHANNEL = """\
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["{root}/build/cosim/wt_phasegen.vvp"]
.include {root}/benches/wt_phasegen_cosim.sp
.param fast={fast}
.include {root}/benches/channel.inc
vstimulus stimulus 0 {{vref_level+0.3}}
vsegment segment 0 1

.control
set xtrtol=5
save i(vdd) i(vddd) v(valid)
tran 10n {stop}
meas tran valid_at when v(valid)=0.6 rise=1
let window_end = valid_at + {frame}
meas tran vdd_avg avg i(vdd) from=$&valid_at to=$&window_end
meas tran vddd_avg avg i(vddd) from=$&valid_at to=$&window_end
let valid_us = valid_at * 1e6
let vdd_ma = -1000 * vdd_avg
let vddd_ma = -1000 * vddd_avg
echo "channel_valid_us = $&valid_us"
echo "channel_vdd_ma = $&vdd_ma"
echo "channel_vddd_ma = $&vddd_ma"
rusage time tranpoints traniter
.endc
"""

# The trapezoidal method: under gear the standard-cell netlist stops at clock edges with a timestep
# too small, at edges that move with the step history. It stops under trap as well (see the failure
# note on the standard-cell phase generator), so this part of the bench does not finish yet.
LOGIC = """\
.include {root}/build/stdcell/wt_phasegen.sp
.options method=trap klu
vddd vddd 0 pwl(0 0 1n 0 2n {{vddd}})
vclock clock_source 0 pulse(0 {{vddd}} {start} 1n 1n {half} {tick})
rclock clock_source clk 50
vmode mode 0 {mode}
vreset rst_n 0 pwl(0 0 {release} 0 {release_end} {{vddd}})
xlogic clk mode rst_n valid {lines} vddd 0 wt_phasegen
{loads}
.control
save i(vddd)
tran 10n {stop}
meas tran vddd_avg avg i(vddd) from={window_start} to={window_end}
let vddd_ma = -1000 * vddd_avg
echo "logic_vddd_ma = $&vddd_ma"
rusage time tranpoints traniter
.endc
"""


def run_ngspice(name, body):
    return run_deck("idd bench", name, body, root=ROOT)[1]


def figure(log, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    return float(found[0])


def stats(log):
    runs = rusage(log)
    if len(runs) != 1:
        raise BenchError(f"{len(runs)} transient runs in one log")
    return runs[0]


def channel(mode):
    fast = mode == "fast"
    sample = (8 if fast else 32) * TICK
    # valid rises 28 fast or 13 slow samples after the first line edge at 1.6 us
    stop = 1.6e-6 + ((28 if fast else 13) + FRAME + 2) * sample
    log = run_ngspice(f"channel_{mode}", CHANNEL.format(root=ROOT, fast=int(fast), stop=f"{stop:.4g}",
                                                        frame=f"{FRAME * sample:.6g}"))
    return figure(log, "channel_vdd_ma") + figure(log, "channel_vddd_ma"), log


def logic(mode):
    fast = mode == "fast"
    sample = (8 if fast else 32) * TICK
    # One frame from two samples after the counters start. Up to valid only the wait counter and
    # valid itself differ, so the window does not wait 7 or 13 us for valid in this costly deck.
    release = 8 * TICK + 10e-9
    window_start = 12 * TICK + 2 * sample
    window_end = window_start + FRAME * sample
    body = LOGIC.format(root=ROOT, start=f"{4 * TICK:.6g}", half=f"{TICK / 2 - 1e-9:.6g}", tick=f"{TICK:.6g}",
                        mode="{vddd}" if fast else "0", release=f"{release:.6g}",
                        release_end=f"{release + 1e-9:.6g}",
                        lines=" ".join(f"l{index}" for index in range(LINES)),
                        loads="\n".join(f"cline{index} l{index} 0 {LINE_LOAD}" for index in range(LINES)),
                        stop=f"{window_end + 10e-9:.6g}", window_start=f"{window_start:.6g}",
                        window_end=f"{window_end:.6g}")
    log = run_ngspice(f"logic_{mode}", body)
    return figure(log, "logic_vddd_ma"), log


def main(parts):
    seconds, points, analog = 0.0, 0, {}
    try:
        # the channel parts first, so that their figures stand even when a logic run stops
        for mode in ("fast", "slow"):
            analog[mode], log = channel(mode)
            print(f"idd_{mode}_channel_ma = {analog[mode]:.4f}")
            run_seconds, run_points = stats(log)
            seconds, points = seconds + run_seconds, points + run_points
        # No total is printed without the logic's share, so the supply current rows stay open.
        for mode in ("fast", "slow") if parts == "all" else ():
            digital, log = logic(mode)
            print(f"idd_{mode}_logic_ma = {digital:.4f}")
            print(f"idd_{mode}_ma = {analog[mode] + digital:.4f}")
            run_seconds, run_points = stats(log)
            seconds, points = seconds + run_seconds, points + run_points
    except (BenchError, RecordError) as error:
        print(f"idd: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {seconds:.1f}")
        print(f"timepoints = {points}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] not in (["channel"], ["all"]):
        sys.exit("usage: idd.py channel|all")
    sys.exit(main(sys.argv[1]))
