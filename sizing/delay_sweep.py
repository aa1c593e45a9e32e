#!/usr/bin/env python3
"""Sweeps the stage delays of wt_lvlshift against size and load and picks its sizes."""
import argparse
import csv

import numpy as np

import kit

LN = 0.45
LP = 0.40
LV = 0.13
KEEPER = (0.5, 1.0)             # cross-coupled pmos w, l in um: weak, so 1.08 V pull-downs win
# Gates on one line, as nmos w, pmos w, fingers from size_switches.py, and wire in fF
LOADS = {
    "small": ([(3.6, 5.4, 2)], 10),                          # one CC early gate
    "loop": ([(7.2, 10.8, 4)], 30),                          # one element inner gate
    "large": ([(19.8, 29.7, 11), (17.6, 44.0, 11)], 30),     # a Cf use pair
}
CORNERS = ("sf_cold", "ss_cold", "tt", "ff_hot", "fs_cold")
LATCH_BUDGET = 1.2e-9           # s, input edge to the falling latch node at sf_cold
SPREAD_BUDGET = 0.2e-9          # s, output delay, smallest to largest load
SKEW_BUDGET = 0.25e-9           # s, out against outb, both directions
DELAY_BUDGET = 1.5e-9           # s, half the 3 ns limit


def gate_load(name, line, lineb, reference, gates):
    """TG gates hanging on a line pair, channels at a reference node."""
    text = ""
    for index, (wn, wp, fingers) in enumerate(gates):
        if line:
            text += (f"xtn{name}{index} {reference} {line} {reference} 0 sg13_hv_nmos "
                     f"w={wn}u l={LN}u ng={fingers}\n")
        if lineb:
            text += (f"xtp{name}{index} {reference} {lineb} {reference} vdd sg13_hv_pmos "
                     f"w={wp}u l={LP}u ng={fingers}\n")
    return text


def crossing(time, wave, level, rising, start=0.0):
    """First crossing of level after start, linearly interpolated, or nan."""
    above = wave > level
    edges = np.nonzero((above[1:] != above[:-1]) & (time[1:] > start))[0]
    for index in edges:
        if above[index + 1] == rising:
            t0, t1 = time[index], time[index + 1]
            v0, v1 = wave[index], wave[index + 1]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return float("nan")


def simulate(name, body, corner, nodes):
    control = f"""
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 2p 40n
wrdata waves.txt {" ".join(f"v({node})" for node in nodes)}
.endc
.end
"""
    folder, _ = kit.run(name, body + control, corner)
    data = np.loadtxt(folder / "waves.txt")
    return data[:, 0], {node: data[:, 2 * index + 1] for index, node in enumerate(nodes)}


def supplies():
    return ("vdd vdd 0 {vdd}\nvddd vddd 0 {vddd}\n"
            "vin in 0 pulse(0 {vddd} 5n 100p 100p 15n 30n)\n"
            "vinb inb 0 pulse({vddd} 0 5n 100p 100p 15n 30n)\n")


# LATCH STAGE
def latch_table(widths, corners):
    rows = []
    for corner in corners:
        lines = [supplies()]
        nodes = ["in"]
        for index, width in enumerate(widths):
            k = f"{index}"
            lines.append(
                f"xn1{k} q{k} in s{k} 0 sg13_hv_nmos w={width}u l={LN}u ng=2\n"
                f"xn1e{k} s{k} vdd 0 0 sg13_hv_nmos w={width}u l={LN}u ng=2\n"
                f"xn2{k} p{k} inb 0 0 sg13_hv_nmos w={width}u l={LN}u ng=2\n"
                f"xp1{k} q{k} p{k} vdd vdd sg13_hv_pmos w={KEEPER[0]}u l={KEEPER[1]}u ng=1\n"
                f"xp2{k} p{k} q{k} vdd vdd sg13_hv_pmos w={KEEPER[0]}u l={KEEPER[1]}u ng=1\n"
                f"xlq{k} q{k} 0 cparasitic c=10f\nxlp{k} p{k} 0 cparasitic c=10f\n")
            nodes += [f"q{k}", f"p{k}"]
        time, wave = simulate("ls_latch", "".join(lines), corner, nodes)
        vdd, vddd = kit.CORNERS[corner][2], kit.CORNERS[corner][3]
        rise = crossing(time, wave["in"], vddd / 2, True)
        fall = crossing(time, wave["in"], vddd / 2, False)
        for index, width in enumerate(widths):
            q, p = wave[f"q{index}"], wave[f"p{index}"]
            rows.append({"stage": "latch", "corner": corner, "size_um": width, "load": "10fF",
                         "fall_ns": (crossing(time, q, vdd / 2, False, rise) - rise) * 1e9,
                         "rise_ns": (crossing(time, p, vdd / 2, True, rise) - rise) * 1e9,
                         "fall2_ns": (crossing(time, p, vdd / 2, False, fall) - fall) * 1e9,
                         "rise2_ns": (crossing(time, q, vdd / 2, True, fall) - fall) * 1e9})
    return rows


# OUTPUT STAGE
def inverter_table(widths, corners, ratio=2.5):
    rows = []
    for corner in corners:
        lines = ["vdd vdd 0 {vdd}\nvsrc src 0 pulse(0 {vdd} 5n 200p 200p 15n 30n)\n"]
        nodes = []
        for index, width in enumerate(widths):
            for load, (gates, wire) in LOADS.items():
                for side in ("n", "p"):
                    k = f"{index}{load}{side}"
                    lines.append(
                        f"xd{k}n a{k} src 0 0 sg13_hv_nmos w=1u l={LN}u ng=1\n"
                        f"xd{k}p a{k} src vdd vdd sg13_hv_pmos w=0.5u l={LP}u ng=1\n"
                        f"xi{k}n y{k} a{k} 0 0 sg13_hv_nmos w={width}u l={LN}u ng=2\n"
                        f"xi{k}p y{k} a{k} vdd vdd sg13_hv_pmos w={ratio * width:.3g}u l={LP}u ng=2\n"
                        f"xw{k} y{k} 0 cparasitic c={wire}f\n"
                        f"vr{k} r{k} 0 {{vdd/2}}\n")
                    lines.append(gate_load(k, f"y{k}" if side == "n" else None,
                                           f"y{k}" if side == "p" else None, f"r{k}", gates))
                    nodes += [f"a{k}", f"y{k}"]
        time, wave = simulate("ls_inverter", "".join(lines), corner, nodes)
        vdd = kit.CORNERS[corner][2]
        for index, width in enumerate(widths):
            for load in LOADS:
                for side in ("n", "p"):
                    k = f"{index}{load}{side}"
                    a, y = wave[f"a{k}"], wave[f"y{k}"]
                    ta_fall = crossing(time, a, vdd / 2, False)
                    ta_rise = crossing(time, a, vdd / 2, True, ta_fall)
                    rows.append({"stage": "inverter", "corner": corner, "size_um": width,
                                 "load": f"{load}_{side}",
                                 "rise_ns": (crossing(time, y, vdd / 2, True, ta_fall) - ta_fall) * 1e9,
                                 "fall_ns": (crossing(time, y, vdd / 2, False, ta_rise) - ta_rise) * 1e9})
    return rows


# WHOLE CELL
def cell_netlist(values):
    v = values
    return f"""
.subckt shifter in en out outb vddd vdd vss
xi1n inb in vss vss sg13_lv_nmos w=0.3u l={LV}u ng=1
xi1p inb in vddd vddd sg13_lv_pmos w=0.6u l={LV}u ng=1
xi2n ina inb vss vss sg13_lv_nmos w=1u l={LV}u ng=1
xi2p ina inb vddd vddd sg13_lv_pmos w=2u l={LV}u ng=1
xen enb en vss vss sg13_hv_nmos w=0.5u l={LN}u ng=1
xep enb en vdd vdd sg13_hv_pmos w=1u l={LP}u ng=1
xn1 q ina s1 vss sg13_hv_nmos w={v['pull']}u l={LN}u ng=2
xn1e s1 en vss vss sg13_hv_nmos w={v['pull']}u l={LN}u ng=2
xn2 p inb vss vss sg13_hv_nmos w={v['pull']}u l={LN}u ng=2
xn3 p enb vss vss sg13_hv_nmos w=1u l={LN}u ng=1
xp1 q p vdd vdd sg13_hv_pmos w={KEEPER[0]}u l={KEEPER[1]}u ng=1
xp2 p q vdd vdd sg13_hv_pmos w={KEEPER[0]}u l={KEEPER[1]}u ng=1
xa1n pa p vss vss sg13_hv_nmos w={v['first_n']}u l={LN}u ng=1
xa1p pa p vdd vdd sg13_hv_pmos w={v['first_p']}u l={LP}u ng=1
xa2n out pa vss vss sg13_hv_nmos w={v['final']}u l={LN}u ng=2
xa2p out pa vdd vdd sg13_hv_pmos w={2.5 * v['final']:.3g}u l={LP}u ng=2
xb1n qa q vss vss sg13_hv_nmos w={v['first_n']}u l={LN}u ng=1
xb1p qa q vdd vdd sg13_hv_pmos w={v['first_p']}u l={LP}u ng=1
xb2n outb qa vss vss sg13_hv_nmos w={v['final']}u l={LN}u ng=2
xb2p outb qa vdd vdd sg13_hv_pmos w={2.5 * v['final']:.3g}u l={LP}u ng=2
.ends
"""


def cell_check(values, corner):
    lines = [cell_netlist(values),
             "vdd vdd 0 {vdd}\nvddd vddd 0 {vddd}\nven en 0 {vdd}\n"
             "vsrc src 0 pulse(0 {vddd} 5n 100p 100p 15n 30n)\nrsrc src in 300\n"]
    for load, (gates, wire) in LOADS.items():
        lines.append(f"x{load} in en out{load} outb{load} vddd vdd 0 shifter\n"
                     + gate_load(load, f"out{load}", f"outb{load}", f"r{load}", gates) +
                     f"vr{load} r{load} 0 {{vdd/2}}\n"
                     f"xwa{load} out{load} 0 cparasitic c={wire}f\n"
                     f"xwb{load} outb{load} 0 cparasitic c={wire}f\n")
    nodes = ["in"] + [f"{side}{load}" for load in LOADS for side in ("out", "outb")]
    time, wave = simulate("ls_cell", "".join(lines), corner, nodes)
    vdd, vddd = kit.CORNERS[corner][2], kit.CORNERS[corner][3]
    rise = crossing(time, wave["in"], vddd / 2, True)
    fall = crossing(time, wave["in"], vddd / 2, False)
    result = {}
    for load in LOADS:
        out, outb = wave[f"out{load}"], wave[f"outb{load}"]
        result[load] = {"out_rise": crossing(time, out, vdd / 2, True, rise) - rise,
                        "outb_fall": crossing(time, outb, vdd / 2, False, rise) - rise,
                        "out_fall": crossing(time, out, vdd / 2, False, fall) - fall,
                        "outb_rise": crossing(time, outb, vdd / 2, True, fall) - fall}
    return result


def cell_charge(values, corner):
    """Charge drawn from vdd over one on-off cycle with the smallest load."""
    gates, wire = LOADS["small"]
    body = cell_netlist(values) + f"""
vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}
ven en 0 {{vdd}}
vsrc src 0 pwl(0 0 20n 0 20.1n {{vddd}} 60n {{vddd}} 60.1n 0)
rsrc src in 300
xcell in en out outb vddd vdd 0 shifter
{gate_load("small", "out", "outb", "r", gates)}vr r 0 {{vdd/2}}
xwa out 0 cparasitic c={wire}f
xwb outb 0 cparasitic c={wire}f
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 2p 100n 0 20p
meas tran charge integ i(vdd) from=15n to=95n
echo "charge_pc = $&charge"
.endc
.end
"""
    _, figures = kit.run("ls_charge", body, corner)
    return -figures["charge_pc"] * 1e12


def summarize(result):
    delays = [value for edges in result.values() for value in edges.values()]
    skew = max(max(abs(edges["out_rise"] - edges["outb_fall"]),
                   abs(edges["out_fall"] - edges["outb_rise"])) for edges in result.values())
    spread = max(max(result[load][edge] for load in result) - min(result[load][edge] for load in result)
                 for edge in next(iter(result.values())))
    return max(delays), skew, spread


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args()
    table = kit.ROOT / "build" / "tables" / "lvlshift_delay.csv"
    rows = []

    # LATCH PULL-DOWN
    widths = [1, 2, 3, 4, 6, 8]
    latch = latch_table(widths, args.corners)
    rows += latch
    slowest = {width: max(max(row["fall_ns"], row["fall2_ns"]) for row in latch
                          if row["size_um"] == width and row["corner"] == "sf_cold")
               for width in widths}
    # Take the width whose next smaller neighbour still meets the budget: the
    # delay climbs steeply once the 1.08 V pull-down barely beats the keeper.
    pull = next(width for smaller, width in zip(widths, widths[1:])
                if slowest[smaller] * 1e-9 <= LATCH_BUDGET)
    print("latch pull-down at sf_cold, falling node delay:",
          ", ".join(f"{width}u {value:.3f} ns" for width, value in slowest.items()), "->", f"{pull}u")

    # FINAL INVERTER
    sizes = [1, 2, 3, 4, 6]
    inverters = inverter_table(sizes, args.corners)
    rows += inverters
    candidates = []
    for size in sizes:
        spread = 0.0
        for corner in args.corners:
            for side in ("n", "p"):
                for edge in ("rise_ns", "fall_ns"):
                    values = [row[edge] for row in inverters if row["size_um"] == size
                              and row["corner"] == corner
                              and row["load"] in (f"small_{side}", f"large_{side}")]
                    spread = max(spread, max(values) - min(values))
        print(f"final inverter nmos {size}u: worst spread {spread:.3f} ns")
        if spread * 1e-9 <= SPREAD_BUDGET:
            candidates.append(size)

    with open(table, "w", newline="") as handle:
        fields = ["stage", "corner", "size_um", "load", "rise_ns", "fall_ns", "rise2_ns", "fall2_ns"]
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4f}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    print(table)

    # FIRST STAGE AND FINAL SIZE
    # The node pulled up by the weak keeper rises late, so a first inverter
    # with a low threshold trips early on it and evens out the edges. Among the
    # pairs that meet the budgets, the one drawing the least charge a cycle wins,
    # because the 92 shifters share a small part of the current budget.
    best = None
    for final in candidates[:2]:
        for first_n, first_p in ((1, 0.5), (1, 1), (2, 0.5), (2, 1), (3, 0.6)):
            values = {"pull": pull, "final": final, "first_n": first_n, "first_p": first_p}
            worst = [0.0, 0.0, 0.0]
            for corner in ("sf_cold", "tt"):
                worst = [max(a, b) for a, b in zip(worst, summarize(cell_check(values, corner)))]
            charge = cell_charge(values, "tt")
            fits = (worst[0] <= DELAY_BUDGET and worst[1] <= SKEW_BUDGET
                    and worst[2] <= SPREAD_BUDGET)
            print(f"final {final}u, first stage {first_n}u/{first_p}u: delay {worst[0] * 1e9:.3f} ns, "
                  f"skew {worst[1] * 1e9:.3f} ns, spread {worst[2] * 1e9:.3f} ns, "
                  f"charge {charge:.3f} pC{'' if fits else ', out'}")
            if fits and (best is None or charge < best[0]):
                best = (charge, values)
    values = best[1]

    # CHOSEN CELL
    for corner in args.corners:
        delay, skew, spread = summarize(cell_check(values, corner))
        print(f"{corner:8} delay {delay * 1e9:.3f} ns, skew {skew * 1e9:.3f} ns, "
              f"spread {spread * 1e9:.3f} ns")
    print(f"pull-down nmos w={values['pull']}u, first stage nmos w={values['first_n']}u pmos "
          f"w={values['first_p']}u, final stage nmos w={values['final']}u pmos w={2.5 * values['final']:.3g}u")


if __name__ == "__main__":
    main()
