#!/usr/bin/env python3
"""Sizes the transmission gates of wt_delay_bank and wt_summer."""
import argparse
import csv
import math

import numpy as np

import kit

LN = 0.45                       # um, shortest sg13_hv_nmos
LP = 0.40                       # um, shortest sg13_hv_pmos
SWING = 1.0                     # V either side of vref
CS = 1.0e-12                    # storage cap
CU = 0.5e-12                    # coefficient cap
CF = 4.0e-12                    # feedback cap
CX = 0.3e-12                    # estimated wire load on the summing node
LOOP_LIMIT = 1000.0             # ohm, gates inside an amplifier loop
CAP_LIMIT = 5000.0              # ohm, gates on a CC or a storage cap
LOOP_TARGET = 800.0             # ohm, design value for a 4-finger gate at its worst corner
SIZING_CORNERS = ("ss_cold", "ss_hot")
CHECK_CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
UNITY_GAIN_HZ = 45e6            # loaded unity-gain bandwidth of wt_amp
CF_POLE_FACTOR = 3.0            # Cf use pole over the amplifier bandwidth
RATIOS = np.arange(1.0, 2.51, 0.125)   # pmos to nmos width, vref finger candidates

# GATE KINDS
# A signal finger passes vref +/- 1 V with a flat R_on. A vref finger always has
# one end on a node held at vref (vg, the summing node, a CC top plate, a Cf
# plate in reset), so its nmos alone conducts well and its pmos is sized for
# the least charge injected when it opens.
# The element write lags its input by (Router + Rinner) Cs and a vin CC by
# (Rlate + Rearly) Cu. With Cs = 2 Cu the late and early gates get half the
# fingers of the outer and inner gates of the same type, at every level and
# corner. The feedback gate does not enter: the amplifier senses vg itself.
KINDS = {                       # fingers, finger type, limit
    "outer": [4, "signal", LOOP_LIMIT],     # E/O write and read
    "inner": [4, "vref", LOOP_LIMIT],       # E/O inner and feedback, CC dump top, summer reset
    "late": [2, "signal", CAP_LIMIT],       # CC late and dump bottom
    "early": [2, "vref", CAP_LIMIT],        # CC early, Cf reset
    "use_x": [None, "vref", LOOP_LIMIT],    # Cf use, x side
    "use_out": [None, "signal", LOOP_LIMIT],  # Cf use, vout side
}


def table_estimate(corner):
    """First guess of the pmos to nmos width ratio from the gm/ID tables.

    Triode conductance near vdsat = 0 is taken as 2 ID / Vov of the saturated
    device at the same overdrive, both gates at vref from the rail."""
    vdd = kit.CORNERS[corner][2]
    vgs = vdd / 2
    conductance = {}
    for device, length in (("nmos", LN), ("pmos", LP)):
        path = kit.ROOT / "build" / "tables" / f"{device}_{corner}.csv"
        with open(path) as handle:
            rows = [row for row in csv.DictReader(handle) if float(row["l_um"]) == length]
        row = min(rows, key=lambda row: abs(float(row["vgs"]) - vgs))
        overdrive = float(row["vgs"]) - float(row["vth"])
        conductance[device] = 2 * float(row["id_w"]) / overdrive
    return conductance["nmos"] / conductance["pmos"], conductance


def unit_sweep(corner):
    """Conductance per um of a one-finger nmos and pmos against signal level."""
    body = f"""
vsweep sweep 0 0
bsig a 0 v = {{vdd/2}} - {SWING} + 2*{SWING}*v(sweep)
vdd vdd 0 {{vdd}}
vtn bn a 0.01
xn a vdd bn 0 sg13_hv_nmos w=1u l={LN}u ng=1
vtp bp a 0.01
xp a 0 bp vdd sg13_hv_pmos w=1u l={LP}u ng=1
.control
set num_threads=1
dc vsweep 0 1 0.005
wrdata unit.txt v(a) i(vtn) i(vtp)
.endc
.end
"""
    folder, _ = kit.run("sw_unit", body, corner)
    data = np.loadtxt(folder / "unit.txt")
    return data[:, 1], np.abs(data[:, 3]) / 0.01, np.abs(data[:, 5]) / 0.01


def pick_signal_finger(sweeps):
    """Smallest gate area for a 4-finger signal gate of LOOP_TARGET at its worst level and corner."""
    fingers = KINDS["outer"][0]
    best = None
    for ratio in np.arange(1.0, 6.01, 0.1):
        worst = None
        for corner, (level, gn, gp) in sweeps.items():
            conductance = gn + ratio * gp
            index = conductance.argmin()
            if worst is None or conductance[index] < worst[0]:
                worst = (conductance[index], f"{level[index]:.2f} V at {corner}")
        wn = 1 / (LOOP_TARGET * worst[0]) / fingers
        area = wn * LN + ratio * wn * LP
        if best is None or area < best[0]:
            best = (area, ratio, wn, worst[1])
    _, ratio, wn, worst = best
    wn = math.ceil(wn * 10 - 1e-6) / 10
    return (wn, round(ratio * wn, 1)), worst


def injection_sweep(corner, wn):
    """Charge left on 1 pF at vref by a 4-finger gate opening, per pmos ratio."""
    lines = ["vdd vdd 0 {vdd}", "vddd vddd 0 {vddd}", "vref vref 0 {vdd/2}",
             "vline source 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)", "rline source line 300"]
    for index, ratio in enumerate(RATIOS):
        lines += [f"xshift{index} line vdd 0 g{index} gb{index} vddd vdd 0 wt_lvlshift",
                  f"xwire{index} g{index} 0 cparasitic c=30f",
                  f"xwireb{index} gb{index} 0 cparasitic c=30f",
                  f"xn{index} c{index} g{index} vref 0 sg13_hv_nmos w={4 * wn:.3g}u l={LN}u ng=4",
                  f"xp{index} c{index} gb{index} vref vdd sg13_hv_pmos "
                  f"w={4 * ratio * wn:.3g}u l={LP}u ng=4",
                  f"xc{index} c{index} 0 cap_cmim w=25.82u l=25.82u"]
    lines += [".options method=gear reltol=1e-5", ".control", "set num_threads=1", "tran 10p 40n",
              "meas tran reference find v(vref) at=38n"]
    for index in range(len(RATIOS)):
        lines += [f"meas tran held{index} find v(c{index}) at=38n",
                  f"let charge{index} = (held{index} - reference)*1e3",
                  f'echo "charge{index} = $&charge{index}"']
    lines += [".endc", ".end"]
    _, figures = kit.run("sw_inject", "\n".join(lines) + "\n", corner, cells=["wt_lvlshift"])
    return np.array([figures[f"charge{index}"] for index in range(len(RATIOS))])


def gate_lines(name, a, b, line, fingers, finger):
    wn, wp = finger
    return (f"x{name}n {a} {line} {b} 0 sg13_hv_nmos w={fingers * wn:.4g}u l={LN}u ng={fingers}\n"
            f"x{name}p {a} {line}b {b} vdd sg13_hv_pmos w={fingers * wp:.4g}u l={LP}u ng={fingers}\n")


def kind_sweep(corner, fingers_of):
    """R_on of every kind over vref +/- SWING.

    Both ends at the level for a signal gate; one end at vref for a vref gate,
    as large-signal (V - vref)/I, with the small-signal value at vref."""
    devices = ""
    probes = []
    for name, (fingers, kind, finger) in fingers_of.items():
        devices += f"vsmall{name} s{name} a 0.01\n" + gate_lines(f"s{name}", "a", f"s{name}", "g",
                                                                 fingers, finger)
        probes.append(f"i(vsmall{name})")
        if kind == "vref":
            devices += f"vlarge{name} l{name} a 0\n" + gate_lines(f"l{name}", f"l{name}", "vref", "g",
                                                                  fingers, finger)
            probes.append(f"i(vlarge{name})")
    body = f"""
vsweep sweep 0 0
bsig a 0 v = {{vdd/2}} - {SWING} + 2*{SWING}*v(sweep)
vdd vdd 0 {{vdd}}
vref vref 0 {{vdd/2}}
vg g 0 {{vdd}}
vgb gb 0 0
{devices}.control
set num_threads=1
dc vsweep 0 1 0.005
wrdata kinds.txt v(a) {" ".join(probes)}
.endc
.end
"""
    folder, _ = kit.run("sw_kinds", body, corner)
    data = np.loadtxt(folder / "kinds.txt")
    level = data[:, 1]
    vref = kit.CORNERS[corner][2] / 2
    middle = np.argmin(np.abs(level - vref))
    column = 3
    result = {}
    for name, (fingers, kind, finger) in fingers_of.items():
        small = 0.01 / np.abs(data[:, column])
        column += 2
        if kind == "vref":
            current = np.abs(data[:, column])
            column += 2
            far = np.abs(level - vref) > 0.02
            large = np.where(far, np.abs(level - vref) / np.maximum(current, 1e-15), small[middle])
            result[name] = (large.max(), small[middle], small)
        else:
            result[name] = (small.max(), small[middle], small)
    return level, middle, result


def lag_check(corner, fingers_of):
    """Sampling lag of an element write and of a vin CC, from a transient.

    Every gate line comes from its own wt_lvlshift with the gate and 30 fF of
    wire as load, so the lag includes the shifter's load-dependent delay. vg
    is tied to vref here, as the closed loop holds it. Two opposite input
    slopes cancel the charge injected by the opening gates."""
    def gate(name, a, b, line, kind):
        fingers, _, finger = fingers_of[kind]
        return gate_lines(name, a, b, line, fingers, finger)

    def shifter(line, source):
        return (f"xshift{line} {source} vdd 0 {line} {line}b vddd vdd 0 wt_lvlshift\n"
                f"xwire{line} {line} 0 cparasitic c=30f\nxwire{line}b {line}b 0 cparasitic c=30f\n")
    lags = {}
    for slope in (2e7, -2e7):
        body = f"""
vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}
vref vref 0 {{vdd/2}}
vin in 0 pwl(0 {{vdd/2 - {slope}*40e-9}} 80n {{vdd/2 + {slope}*40e-9}})
vearly earlysource 0 pwl(0 {{vddd}} 40n {{vddd}} 40.1n 0)
rearly earlysource early 300
vlate latesource 0 pwl(0 {{vddd}} 50n {{vddd}} 50.1n 0)
rlate latesource late 300
{shifter("lineinner", "early")}{shifter("linewrite", "late")}{shifter("lineearly", "early")}{shifter("linelate", "late")}
{gate("write", "in", "outer", "linewrite", "outer")}{gate("inner", "inner", "vref", "lineinner", "inner")}xcs inner outer cap_cmim w=25.82u l=25.82u
{gate("late", "in", "bottom", "linelate", "late")}{gate("early", "top", "vref", "lineearly", "early")}xcu top bottom cap_cmim w=18.26u l=18.26u
.options method=gear reltol=1e-5
.control
set num_threads=1
tran 10p 70n
meas tran vinner find v(inner) at=65n
meas tran vouter find v(outer) at=65n
meas tran vtop find v(top) at=65n
meas tran vbottom find v(bottom) at=65n
let held_cs = vinner - vouter
let held_cu = vtop - vbottom
echo "held_cs = $&held_cs"
echo "held_cu = $&held_cu"
.endc
.end
"""
        _, figures = kit.run("sw_lag", body, corner, cells=["wt_lvlshift"])
        lags[slope] = figures
    span = 4e7
    write = (lags[2e7]["held_cs"] - lags[-2e7]["held_cs"]) / span
    coefficient = (lags[2e7]["held_cu"] - lags[-2e7]["held_cu"]) / span
    return write, coefficient


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CHECK_CORNERS))
    args = parser.parse_args()

    # TABLE ESTIMATE
    ratio, conductance = table_estimate("ss_cold")
    print(f"tables, ss_cold, gates at vref: nmos {conductance['nmos'] * 1e6:.1f} uS/um, "
          f"pmos {conductance['pmos'] * 1e6:.1f} uS/um, width ratio {ratio:.2f}")

    # SIGNAL FINGER
    sweeps = {corner: unit_sweep(corner) for corner in SIZING_CORNERS}
    signal, worst = pick_signal_finger(sweeps)
    print(f"signal finger: nmos {signal[0]}u/{LN}u, pmos {signal[1]}u/{LP}u (worst level {worst})")

    # VREF FINGER RATIO
    # The ratio with the least RMS charge over the corners wins. Of 1.375 and
    # 1.5, it also left the smaller summer offset on benches/summer_charge.sp.
    charges = np.array([injection_sweep(corner, signal[0]) for corner in CHECK_CORNERS])
    spread = np.sqrt((charges ** 2).mean(axis=0))
    for ratio, row, rms in zip(RATIOS, charges.T, spread):
        print(f"pmos/nmos {ratio:.3f}: charge on 1 pF " +
              ", ".join(f"{corner} {value:+.2f} fC" for corner, value in zip(CHECK_CORNERS, row)) +
              f", rms {rms:.2f} fC")
    ratio = RATIOS[spread.argmin()]

    # VREF FINGER SIZE
    conductance = None
    for corner, (level, gn, gp) in sweeps.items():
        vref = kit.CORNERS[corner][2] / 2
        middle = np.argmin(np.abs(level - vref))
        value = gn[middle] + ratio * gp[middle]
        conductance = value if conductance is None else min(conductance, value)
    wn = math.ceil(1 / (LOOP_TARGET * conductance) / KINDS["inner"][0] * 10 - 1e-6) / 10
    reference = (wn, round(ratio * wn, 1))
    print(f"vref finger: nmos {reference[0]}u/{LN}u, pmos {reference[1]}u/{LP}u "
          f"(pmos/nmos {ratio:.3f}, least injected charge)")
    finger_of = {"signal": signal, "vref": reference}

    # CF USE PAIR
    series = CF * (8 * CU + CX) / (CF + 8 * CU + CX)
    pair_limit = 1 / (2 * math.pi * CF_POLE_FACTOR * UNITY_GAIN_HZ * series)
    probe = {name: (4, kind, finger_of[kind]) for name, kind in (("use_x", "vref"), ("use_out", "signal"))}
    per_finger = {name: 0.0 for name in probe}
    for corner in SIZING_CORNERS:
        _, _, result = kind_sweep(corner, probe)
        for name, (_, kind, _) in probe.items():
            # x sits at vref, so the small-signal value there sets the pole
            value = result[name][1] if kind == "vref" else result[name][0]
            per_finger[name] = max(per_finger[name], value * 4)
    for name in probe:
        KINDS[name][0] = math.ceil(per_finger[name] / (pair_limit / 2))
    print(f"Cf use pair <= {pair_limit:.0f} ohm in series with {series * 1e12:.2f} pF: "
          f"x side {KINDS['use_x'][0]} fingers, vout side {KINDS['use_out'][0]} fingers")

    # CHECK EVERY KIND
    fingers_of = {name: (fingers, kind, finger_of[kind]) for name, (fingers, kind, _) in KINDS.items()}
    # A vref gate is held to its limit at vref, where it works. Its worst
    # large-signal value, with 1 V across it, is printed for the transients.
    print(f"{'corner':8} {'kind':8} {'fingers':>7} {'worst_ohm':>9} {'at_vref':>8} {'limit':>6}")
    for corner in args.corners:
        level, middle, result = kind_sweep(corner, fingers_of)
        for name, (fingers, kind, limit) in KINDS.items():
            worst, at_vref, _ = result[name]
            print(f"{corner:8} {name:8} {fingers:7d} {worst:9.0f} {at_vref:8.0f} {limit:6.0f}")
        tau_write = (result["outer"][2] + result["inner"][1]) * CS
        tau_cc = (result["late"][2] + result["early"][1]) * CU
        index = np.argmax(np.abs(tau_write - tau_cc))
        print(f"{corner:8} tau_write {tau_write[middle] * 1e9:.3f} ns, tau_cc {tau_cc[middle] * 1e9:.3f} ns, "
              f"worst difference {(tau_write - tau_cc)[index] * 1e9:+.4f} ns")

    # TRANSIENT LAG
    for corner in args.corners:
        write, coefficient = lag_check(corner, fingers_of)
        print(f"{corner:8} lag write {write * 1e9:.3f} ns, vin CC {coefficient * 1e9:.3f} ns, "
              f"difference {(write - coefficient) * 1e9:+.3f} ns")

    # NETLIST VALUES
    for name, (fingers, kind, (wn, wp)) in fingers_of.items():
        print(f"{name:8} nmos w={fingers * wn:.4g}u l={LN}u ng={fingers}   "
              f"pmos w={fingers * wp:.4g}u l={LP}u ng={fingers}")


if __name__ == "__main__":
    main()
