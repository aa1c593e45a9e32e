#!/usr/bin/env python3
"""Sizes wt_bias and wt_pgood from the gm/ID tables and checks them on the kit's models."""
import argparse
import csv
import math

import numpy as np

import kit

TABLES = kit.ROOT / "build" / "tables"
CORNERS = ["tt", "ss_cold", "ff_hot"]
RSH_RPPD = 260.0  # ohm per square, typical

# BIAS TARGETS
UNIT = 2.5e-6            # one output finger, a quarter of the full 10 uA
K = 4                    # beta-multiplier ratio
L_MIRROR = 2.0
GMID_MIRROR = 8.0
L_CORE = 2.0
GMID_CORE = 15.0
R_WIDTH = 1.0

# PGOOD TARGETS
PGOOD_THRESHOLD = 0.85   # rising vddd threshold at tt
PGOOD_PULLUP = 0.23e-6   # xmpu current at tt, measured
HYSTERESIS_RATIO = 1     # xmnh2 length over xmns length


def load(device, corner):
    with open(TABLES / f"{device}_{corner}.csv") as handle:
        rows = list(csv.DictReader(handle))
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def curve(table, length):
    keep = np.isclose(table["l_um"], length)
    return {key: values[keep] for key, values in table.items()}


def at_gmid(table, length, gm_id):
    """Current density and vgs where gm/ID falls to gm_id on the strong-inversion side."""
    data = curve(table, length)
    peak = int(np.argmax(data["gm_id"]))
    gm_id_side = data["gm_id"][peak:][::-1]
    id_w = np.interp(gm_id, gm_id_side, data["id_w"][peak:][::-1])
    vgs = np.interp(gm_id, gm_id_side, data["vgs"][peak:][::-1])
    return id_w, vgs


def vgs_at(table, length, id_w):
    data = curve(table, length)
    return float(np.interp(math.log(id_w), np.log(data["id_w"]), data["vgs"]))


def id_w_at(table, length, vgs):
    data = curve(table, length)
    return float(np.exp(np.interp(vgs, data["vgs"], np.log(data["id_w"]))))


def snap(value, step):
    return max(step, round(value / step) * step)


def fmt(value):
    return f"{value:g}u"


# WT_BIAS

def size_bias(corner="tt"):
    nmos, pmos = load("nmos", corner), load("pmos", corner)
    id_w_p, vsg = at_gmid(pmos, L_MIRROR, GMID_MIRROR)
    id_w_n, _ = at_gmid(nmos, L_CORE, GMID_CORE)
    w_unit = snap(UNIT / id_w_p, 0.5)
    w_core = snap(UNIT / id_w_n / 2, 0.5) * 2
    vgs1 = vgs_at(nmos, L_CORE, UNIT / w_core)
    vgs2 = vgs_at(nmos, L_CORE, UNIT / (K * w_core))
    resistance = (vgs1 - vgs2) / UNIT
    sizes = {
        "w_unit": w_unit, "w_core": w_core, "vsg": vsg, "vgs1": vgs1,
        "r_table": resistance, "r_length": snap(resistance / RSH_RPPD * R_WIDTH, 0.5),
    }
    return sizes


def bias_netlist(sizes):
    unit = fmt(sizes["w_unit"])
    triple = fmt(3 * sizes["w_unit"])
    core = fmt(sizes["w_core"])
    lines = [
        ".subckt wt_bias mode ib1 ib2 ib3 vdd vss",
        f"xmp1 pgate pgate vdd vdd sg13_hv_pmos w={unit} l={L_MIRROR:g}u ng=1",
        f"xmp2 ngate pgate vdd vdd sg13_hv_pmos w={unit} l={L_MIRROR:g}u ng=1",
        f"xmn1 ngate ngate vss vss sg13_hv_nmos w={core} l={L_CORE:g}u ng=2",
        f"xmn2 ndrain ngate nres vss sg13_hv_nmos w={fmt(K * sizes['w_core'])} l={L_CORE:g}u ng={2 * K}",
        f"xmn3 pgate ncasc ndrain vss sg13_hv_nmos w={core} l=1u ng=2",
        f"xr1 nres vss vss rppd w={R_WIDTH:g}u l={fmt(sizes['r_length'])} b=0",
        f"xmp3 ncasc pgate vdd vdd sg13_hv_pmos w={unit} l={2 * L_MIRROR:g}u ng=1",
        "xmn4 ncasc ncasc nstack vss sg13_hv_nmos w=2u l=2u ng=1",
        "xmn5 nstack nstack vss vss sg13_hv_nmos w=2u l=2u ng=1",
        "xms1 pgate kick vss vss sg13_hv_nmos w=1u l=1u ng=1",
        "xms2 kick vss vdd vdd sg13_hv_pmos w=0.5u l=120u ng=1",
        f"xms3 kick ngate vss vss sg13_hv_nmos w={fmt(2 * sizes['w_core'])} l={L_CORE:g}u ng=4",
        "xmi1 modeb mode vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1",
        "xmi2 modeb mode vss vss sg13_hv_nmos w=1u l=0.5u ng=1",
        "xmsw pswitch modeb pgate vdd sg13_hv_pmos w=2u l=0.5u ng=1",
        "xmpu pswitch mode vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1",
    ]
    for index in (1, 2, 3):
        lines.append(f"xmo{index}a ib{index} pgate vdd vdd sg13_hv_pmos w={unit} l={L_MIRROR:g}u ng=1")
        lines.append(f"xmo{index}b ib{index} pswitch vdd vdd sg13_hv_pmos w={triple} l={L_MIRROR:g}u ng=3")
    lines.append(".ends wt_bias")
    return "\n".join(lines) + "\n"


# mode must follow vdd in the supply sweep, as the level shifter's output does
BIAS_CHECK = """
vdd vdd 0 {vdd}
emode mode 0 vdd 0 1
xbias mode ib1 ib2 ib3 vdd 0 wt_bias
vm1 ib1 0 0.9
vm2 ib2 0 0.9
vm3 ib3 0 0.9
.control
set num_threads=1
op
echo "iout = $&i(vm1)"
let total = -i(vdd)
echo "itotal = $&total"
echo "kick = $&v(xbias.kick)"
echo "istart = $&@n.xbias.xms2.nsg13_hv_pmos[ids]"
dc vm1 0.5 1.5 1.0
let spread = (i(vm1)[1] - i(vm1)[0]) / i(vm1)[0]
echo "pin_spread = $&spread"
dc vdd 3.0 3.6 0.6
let spread = (i(vm2)[1] - i(vm2)[0]) / i(vm2)[0]
echo "vdd_spread = $&spread"
alter emode gain=0
op
echo "iout_slow = $&i(vm1)"
let total = -i(vdd)
echo "itotal_slow = $&total"
.endc
.end
"""

# ngate is forced and swept, and the current that the source takes crosses zero once for each
# operating point
BIAS_SCAN = """
vdd vdd 0 {vdd}
vmode mode 0 {vdd}
xbias mode ib1 ib2 ib3 vdd 0 wt_bias
vforce xbias.ngate 0 0
vm1 ib1 0 0.9
vm2 ib2 0 0.9
vm3 ib3 0 0.9
.control
set num_threads=1
dc vforce 0 1.2 0.005
let inject = i(vforce)
let crossings = 0
let index = 1
while index < length(inject)
  if inject[index - 1] * inject[index] < 0
    let crossings = crossings + 1
  end
  let index = index + 1
end
echo "operating_points = $&crossings"
let start = inject[0]
echo "inject_at_zero = $&start"
.endc
.end
"""


def bias_ramp(ramp):
    """Supply ramp with the pins on stand-in diodes, then mode toggled while running."""
    down, up, stop = ramp + 20e-6, ramp + 40e-6, ramp + 60e-6
    return f"""
.options method=gear reltol=1e-4
vdd vdd 0 pwl(0 0 {ramp:g} {{vdd}})
vmode mode_source 0 pwl(0 0 {ramp:g} {{vdd}} {down:g} {{vdd}} {down + 10e-9:g} 0 {up:g} 0 {up + 10e-9:g} {{vdd}})
rmode mode_source mode 1k
xbias mode ib1 ib2 ib3 vdd 0 wt_bias
vm1 ib1 load1 0
xload1 load1 load1 0 0 sg13_hv_nmos w=2.5u l=2u ng=1
xload2 ib2 ib2 0 0 sg13_hv_nmos w=2.5u l=2u ng=1
xload3 ib3 ib3 0 0 sg13_hv_nmos w=2.5u l=2u ng=1
.control
set num_threads=1
tran 10n {stop:g} 0 {min(ramp / 200, 50e-9):g}
meas tran full avg i(vm1) from={down - 1e-6:g} to={down:g}
meas tran quarter avg i(vm1) from={up - 1e-6:g} to={up:g}
meas tran back avg i(vm1) from={stop - 1e-6:g} to={stop:g}
let late = (time gt {down:g}) * (time lt {up:g})
let outside = late * (abs(i(vm1) - quarter) gt 0.02 * quarter)
let down_us = (vecmax(time * outside) - {down:g}) * 1e6
let late = time gt {up:g}
let outside = late * (abs(i(vm1) - back) gt 0.02 * back)
let up_us = (vecmax(time * outside) - {up:g}) * 1e6
echo "iout_full = $&full"
echo "iout_quarter = $&quarter"
echo "iout_back = $&back"
echo "settle_to_quarter_us = $&down_us"
echo "settle_to_full_us = $&up_us"
.endc
.end
"""


def resistor_noise(length):
    return f"""
iin 0 out dc 10u ac 1
xr1 out 0 0 rppd w={R_WIDTH:g}u l={length:g}u b=0
.control
set num_threads=1
op
let resistance = v(out) / 10u
let thermal = sqrt(4 * 1.380649e-23 * 300.15 * resistance)
echo "resistance = $&resistance"
noise v(out) iin dec 1 1k 1meg
let ratio = noise1.onoise_spectrum[2] / op1.thermal
echo "noise_ratio = $&ratio"
.endc
.end
"""


def run_bias(tag, netlist, body, corner):
    _, figures = kit.run(f"bias_size_{tag}", netlist + body, corner)
    return figures


def trim_bias(sizes):
    """Secant on log(resistor length) until the tt output is 10 uA."""
    target = 4 * UNIT
    lengths, currents = [], []
    length = sizes["r_length"]
    for _ in range(6):
        sizes["r_length"] = length
        current = run_bias("trim", bias_netlist(sizes), BIAS_CHECK, "tt")["iout"]
        lengths.append(math.log(length))
        currents.append(math.log(current))
        if abs(current / target - 1) < 0.003:
            break
        if len(lengths) == 1:
            length *= current / target
        else:
            slope = (currents[-1] - currents[-2]) / (lengths[-1] - lengths[-2])
            length = math.exp(lengths[-1] + (math.log(target) - currents[-1]) / slope)
        length = snap(length, 0.5)
        if math.isclose(length, sizes["r_length"]):
            break
    return sizes


def bias(skip_trim=False):
    sizes = size_bias()
    print(f"mirror unit: {sizes['w_unit']:g} um at L {L_MIRROR:g} um, gm/ID {GMID_MIRROR:g}, "
          f"vsg {sizes['vsg']:.3f} V")
    print(f"core nmos: {sizes['w_core']:g} um at L {L_CORE:g} um, gm/ID {GMID_CORE:g}, "
          f"vgs {sizes['vgs1']:.3f} V, K {K}")
    print(f"resistor from tables: {sizes['r_table'] / 1e3:.1f} kohm, {sizes['r_length']:g} um of rppd")
    if not skip_trim:
        sizes = trim_bias(sizes)
        print(f"resistor trimmed at tt: {sizes['r_length']:g} um, "
              f"{sizes['r_length'] / R_WIDTH * RSH_RPPD / 1e3:.1f} kohm")
    netlist = bias_netlist(sizes)
    print("| corner | iout full uA | iout quarter uA | total full uA | total quarter uA "
          "| vdd 3.0-3.6 % | pin 0.5-1.5 V % | kick mV | start-up uA | push at ngate 0 V uA "
          "| operating points |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    for corner in CORNERS:
        check = run_bias("check", netlist, BIAS_CHECK, corner)
        scan = run_bias("scan", netlist, BIAS_SCAN, corner)
        print(f"| {corner} | {check['iout'] * 1e6:.2f} | {check['iout_slow'] * 1e6:.3f} "
              f"| {check['itotal'] * 1e6:.1f} | {check['itotal_slow'] * 1e6:.1f} "
              f"| {check['vdd_spread'] * 100:.2f} | {check['pin_spread'] * 100:.2f} "
              f"| {check['kick'] * 1e3:.1f} | {check['istart'] * 1e6:.2f} "
              f"| {scan['inject_at_zero'] * 1e6:.2f} | {scan['operating_points']:.0f} |")
    noise = run_bias("noise", "", resistor_noise(sizes["r_length"]), "tt")
    print(f"rppd {noise['resistance'] / 1e3:.2f} kohm at tt, .noise density / sqrt(4kTR) "
          f"= {noise['noise_ratio']:.3f} at 100 kHz")
    print("| corner | ramp | iout full uA | iout quarter uA | iout full again uA "
          "| to quarter us | to full us |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for corner in CORNERS:
        for ramp in (1e-6, 1e-3):
            result = run_bias(f"ramp_{ramp * 1e6:g}us", netlist, bias_ramp(ramp), corner)
            print(f"| {corner} | {ramp * 1e6:g} us | {result['iout_full'] * 1e6:.2f} "
                  f"| {result['iout_quarter'] * 1e6:.3f} | {result['iout_back'] * 1e6:.2f} "
                  f"| {result['settle_to_quarter_us']:.2f} | {result['settle_to_full_us']:.2f} |")
    print(netlist)


# WT_PGOOD

def pgood_netlist(sense_length, hysteresis_ratio=HYSTERESIS_RATIO):
    hysteresis_length = hysteresis_ratio * sense_length
    return f""".subckt wt_pgood vddd pgood vdd vss
xmpu sense vss vdd vdd sg13_hv_pmos w=0.5u l=200u ng=1
xmns sense vddd vss vss sg13_hv_nmos w=0.5u l={fmt(sense_length)} ng=1
xmnh1 sense on hyst vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xmnh2 hyst vddd vss vss sg13_hv_nmos w=0.5u l={fmt(hysteresis_length)} ng=1
xmb1p on sense vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1
xmb1n on sense vss vss sg13_hv_nmos w=0.5u l=2u ng=1
xmb2p onb on vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmb2n onb on vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xmb3p pgood onb vdd vdd sg13_hv_pmos w=6u l=0.5u ng=2
xmb3n pgood onb vss vss sg13_hv_nmos w=3u l=0.5u ng=1
xcsense sense vdd cap_cmim w=14u l=14u
xcon on vss cap_cmim w=6u l=6u
xconb onb vdd cap_cmim w=6u l=6u
.ends wt_pgood
"""


# vddd swept up, then down from a high start, so that the second sweep keeps the hysteresis
PGOOD_SWEEP = """
vsweep vddd 0 0
vsupply vdd 0 3.3
xpgood vddd pgood vdd 0 wt_pgood
.control
set num_threads=1
dc vsweep 0 1.4 1m
let rise = vecmin(v(vddd) + 10 * (v(pgood) lt 1.65))
let current = -i(vsupply)[length(v(vddd)) - 1]
echo "vddd_rise = $&rise"
echo "pullup = $&current"
dc vsweep 1.4 0 -1m
let fall = vecmin(v(vddd) + 10 * (v(pgood) lt 1.65))
echo "vddd_fall = $&fall"
.endc
.end
"""


def pgood():
    nmos = load("nmos", "tt")
    # Long-channel scaling from the longest row of the tables; the sweep below corrects it.
    id_w = id_w_at(nmos, 3.0, PGOOD_THRESHOLD)
    length = snap(3.0 * id_w * 0.5 / PGOOD_PULLUP, 0.5)
    print(f"sense nmos from tables: w 0.5 um, l {length:g} um for {PGOOD_PULLUP * 1e6:g} uA "
          f"at vddd {PGOOD_THRESHOLD:g} V")
    lengths, thresholds = [], []
    for _ in range(6):
        _, result = kit.run("pgood_size_sweep", pgood_netlist(length) + PGOOD_SWEEP, "tt")
        lengths.append(length)
        thresholds.append(result["vddd_rise"])
        print(f"  l {length:g} um: rise {result['vddd_rise']:.3f} V, fall {result['vddd_fall']:.3f} V, "
              f"supply {result['pullup'] * 1e6:.3f} uA")
        if abs(result["vddd_rise"] - PGOOD_THRESHOLD) < 0.01:
            break
        if len(lengths) == 1:
            step = 1.3 if result["vddd_rise"] < PGOOD_THRESHOLD else 1 / 1.3
            length = snap(length * step, 0.5)
        else:
            slope = (thresholds[-1] - thresholds[-2]) / (lengths[-1] - lengths[-2])
            length = snap(lengths[-1] + (PGOOD_THRESHOLD - thresholds[-1]) / slope, 0.5)
        if length in lengths:
            break
    best = lengths[int(np.argmin([abs(value - PGOOD_THRESHOLD) for value in thresholds]))]
    print(pgood_netlist(best))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--block", choices=["bias", "pgood", "all"], default="all")
    parser.add_argument("--skip-trim", action="store_true", help="keep the table value of the resistor")
    args = parser.parse_args()
    if args.block in ("bias", "all"):
        bias(args.skip_trim)
    if args.block in ("pgood", "all"):
        pgood()


if __name__ == "__main__":
    main()
