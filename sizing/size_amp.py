#!/usr/bin/env python3
import csv
import math
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

# DESIGN CURRENTS AT TT, FULL BIAS
IB = 10e-6             # ibias, sourced by wt_bias into the diode mb
IREF = 5e-6            # every reference branch
IT = 110e-6            # each input pair tail
IFCS = 100e-6          # floating current source, class-AB control and cascode branches
ITOP = IFCS + IT / 2   # each mirror device
IQ = 120e-6            # output quiescent current
GBW = 57e6             # gm_in / (2 pi Cc), below the loaded UGBW because of the Rz zero
CMIM = 1.5e-15         # F per um2
VSD_TOP = 0.40         # top mirror headroom
VDS_BOT = 0.45         # bottom mirror headroom

# The tables are swept at VSB = 0, but the cascode sources sit 0.4 V (PMOS) and 0.45 V (NMOS)
# from their bulk. These threshold shifts come from the tt operating point on benches/amp.sp.
BODY_P = 0.14
BODY_N = 0.08


def _table(dev, corner):
    rows = list(csv.DictReader(open(TABLES / f"{dev}_{corner}.csv")))
    byl = defaultdict(list)
    for r in rows:
        byl[float(r["l_um"])].append({k: float(v) for k, v in r.items()})
    return {length: sorted(v, key=lambda r: r["vgs"]) for length, v in byl.items()}


_CACHE = {}


def lookup(dev, corner, l_um, xcol, x, ycol):
    key = (dev, corner)
    if key not in _CACHE:
        _CACHE[key] = _table(dev, corner)
    t = _CACHE[key]

    def one(length):
        xs = np.array([r[xcol] for r in t[length]])
        ys = np.array([r[ycol] for r in t[length]])
        order = np.argsort(xs)
        return float(np.interp(x, xs[order], ys[order]))

    if l_um in t:
        return one(l_um)
    lo = max(length for length in t if length < l_um)
    hi = min(length for length in t if length > l_um)
    f = (l_um - lo) / (hi - lo)
    a, b = one(lo), one(hi)
    if ycol == "id_w":
        return math.exp(math.log(a) * (1 - f) + math.log(b) * f)
    return a * (1 - f) + b * f


def width(dev, l_um, current, gm_id):
    return current / lookup(dev, "tt", l_um, "gm_id", gm_id, "id_w")


def vgs_at(dev, corner, l_um, density):
    return lookup(dev, corner, l_um, "id_w", density, "vgs")


def rnd(w):
    return round(w, 2) if w < 10 else round(w, 1) if w < 40 else round(w)


SECTIONS = []   # (label, note, lines)


def section(label, note=""):
    SECTIONS.append((label, note, []))


def add(name, typ, d, g, s, w, l_um, reason, ng):
    w = rnd(w)
    b = "vss" if typ == "nmos" else "vdd"
    SECTIONS[-1][2].append((f"x{name} {d} {g} {s} {b} sg13_hv_{typ} w={w:g}u l={l_um:g}u ng={ng}", reason))
    return w


def cell():
    lines = [".subckt wt_amp inp inn out ibias vdd vss"]
    column = max(len(text) for _, _, devices in SECTIONS for text, _ in devices) + 3
    for label, note, devices in SECTIONS:
        lines += ["", f"* {label}"]
        if note:
            lines += [f"* {line}" for line in note.splitlines()]
        lines += [f"{text:<{column}}$ {reason}" for text, reason in devices]
    lines.append(".ends wt_amp")
    return "\n".join(lines)


def main():
    section("BIAS")
    w_mb = add("mb", "nmos", "ibias", "ibias", "vss", width("nmos", 2.0, IB, 4.93), 2.0,
               "ibias diode, gm/ID 4.93 at 10 uA, L=2", ng=1)
    unit = w_mb / IB   # um per A of every L = 2 NMOS mirror
    add("mnt", "nmos", "ntail", "ibias", "vss", unit * IT, 2.0, "NMOS pair tail, 11 x ibias", ng=5)
    add("mnpb", "nmos", "vbp", "ibias", "vss", unit * IREF, 2.0, "5 uA into the PMOS bias diode", ng=1)
    w_mpb = add("mpb", "pmos", "vbp", "vbp", "vdd", width("pmos", 1.0, IREF, 5.27), 1.0,
                "PMOS bias diode, gm/ID 5.27 at 5 uA", ng=1)
    add("mpt", "pmos", "ptail", "vbp", "vdd", w_mpb * IT / IREF, 1.0, "PMOS pair tail, 22 x mpb", ng=5)

    section("INPUT PAIRS")
    add("m1", "pmos", "b2", "inp", "ptail", width("pmos", 0.7, IT / 2, 11.69), 0.7, "PMOS input, gm/ID 11.69", ng=8)
    add("m2", "pmos", "b1", "inn", "ptail", width("pmos", 0.7, IT / 2, 11.69), 0.7, "PMOS input, gm/ID 11.69", ng=8)
    add("m3", "nmos", "t2", "inp", "ntail", width("nmos", 1.5, IT / 2, 11.61), 1.5, "NMOS input, gm/ID 11.61", ng=8)
    add("m4", "nmos", "t1", "inn", "ntail", width("nmos", 1.5, IT / 2, 11.61), 1.5, "NMOS input, gm/ID 11.61", ng=8)

    section("SUMMING STAGE")
    w_m5 = add("m5", "pmos", "t1", "c1", "vdd", width("pmos", 1.3, ITOP, 4.6), 1.3, "top mirror in, gm/ID 4.6", ng=6)
    add("m6", "pmos", "t2", "c1", "vdd", w_m5, 1.3, "top mirror out", ng=6)
    w_m7 = add("m7", "pmos", "c1", "vbpc", "t1", width("pmos", 0.5, IFCS, 9.35), 0.5, "PMOS cascode, gm/ID 9.35", ng=8)
    add("m8", "pmos", "a", "vbpc", "t2", w_m7, 0.5, "PMOS cascode", ng=8)
    w_m9 = add("m9", "nmos", "b1", "d1", "vss", width("nmos", 2.0, ITOP, 5.7), 2.0, "bottom mirror in, gm/ID 5.7", ng=4)
    add("m10", "nmos", "b2", "d1", "vss", w_m9, 2.0, "bottom mirror out", ng=4)
    w_m11 = add("m11", "nmos", "d1", "vbnc", "b1", width("nmos", 0.5, IFCS, 9.66), 0.5, "NMOS cascode, gm/ID 9.66", ng=2)
    add("m12", "nmos", "b", "vbnc", "b2", w_m11, 0.5, "NMOS cascode", ng=2)
    w_fp = add("mfp", "pmos", "d1", "vbpf", "c1", width("pmos", 0.5, IFCS / 2, 10.55), 0.5, "FCS PMOS, IFCS/2 at gm/ID 10.55", ng=6)
    w_fn = add("mfn", "nmos", "c1", "vbnf", "d1", width("nmos", 0.5, IFCS / 2, 12.15), 0.5, "FCS NMOS, IFCS/2 at gm/ID 12.15", ng=2)

    section("CLASS-AB CONTROL")
    add("mabp", "pmos", "b", "vbpab", "a", w_fp, 0.5, "class-AB PMOS = mfp", ng=6)
    add("mabn", "nmos", "a", "vbnab", "b", w_fn, 0.5, "class-AB NMOS = mfn", ng=2)

    section("OUTPUT STAGE")
    w_op = add("mop", "pmos", "out", "a", "vdd", width("pmos", 0.5, IQ, 10.12), 0.5, "output PMOS, gm/ID 10.1 at IQ", ng=12)
    w_on = add("mon", "nmos", "out", "b", "vss", width("nmos", 0.5, IQ, 10.16), 0.5, "output NMOS, gm/ID 10.2 at IQ", ng=3)

    section("TRANSLINEAR REFERENCES")
    add("mpab", "pmos", "vbnab", "vbp", "vdd", w_mpb, 1.0, "5 uA into the class-AB NMOS stack", ng=1)
    add("mna2", "nmos", "vbnab", "vbnab", "na1", w_fn * IREF / (IFCS / 2), 0.5, "replica of mabn density", ng=1)
    add("mna1", "nmos", "na1", "na1", "vss", w_on * IREF / IQ, 0.5, "replica of mon density: sets IQ", ng=1)
    add("mnab", "nmos", "vbpab", "ibias", "vss", unit * IREF, 2.0, "5 uA from the class-AB PMOS stack", ng=1)
    add("mpa2", "pmos", "vbpab", "vbpab", "pa1", w_fp * IREF / (IFCS / 2), 0.5, "replica of mabp density", ng=1)
    add("mpa1", "pmos", "pa1", "pa1", "vdd", w_op * IREF / IQ, 0.5, "replica of mop density: sets IQ", ng=1)
    add("mpfs", "pmos", "vbnf", "vbp", "vdd", w_mpb, 1.0, "5 uA into the FCS NMOS stack", ng=1)
    add("mnf2", "nmos", "vbnf", "vbnf", "nf1", w_fn * IREF / (IFCS / 2), 0.5, "replica of mfn density", ng=1)
    add("mnf1", "nmos", "nf1", "nf1", "vss", w_m9 * IREF / ITOP, 2.0, "replica of m9 density: sets IFCS", ng=1)
    add("mnfs", "nmos", "vbpf", "ibias", "vss", unit * IREF, 2.0, "5 uA from the FCS PMOS stack", ng=1)
    add("mpf2", "pmos", "vbpf", "vbpf", "pf1", w_fp * IREF / (IFCS / 2), 0.5, "replica of mfp density", ng=1)
    add("mpf1", "pmos", "pf1", "pf1", "vdd", w_m5 * IREF / ITOP, 1.3, "replica of m5 density: sets IFCS", ng=1)

    section("CASCODE BIASES")
    vsg8 = vgs_at("pmos", "tt", 0.5, IFCS / w_m7)
    d_pbc = lookup("pmos", "tt", 1.0, "vgs", vsg8 + BODY_P + VSD_TOP, "id_w")
    add("mnbc", "nmos", "vbpc", "ibias", "vss", unit * IREF, 2.0, "5 uA from the PMOS cascode bias", ng=1)
    add("mpbc", "pmos", "vbpc", "vbpc", "vdd", IREF / d_pbc, 1.0,
        f"Vsg = Vsg(m8) {vsg8:.2f} + body {BODY_P} + {VSD_TOP} V top-mirror headroom", ng=1)
    vgs12 = vgs_at("nmos", "tt", 0.5, IFCS / w_m11)
    d_nnc = lookup("nmos", "tt", 3.0, "vgs", vgs12 + BODY_N + VDS_BOT, "id_w")
    add("mpnc", "pmos", "vbnc", "vbp", "vdd", w_mpb, 1.0, "5 uA into the NMOS cascode bias", ng=1)
    add("mnnc", "nmos", "vbnc", "vbnc", "vss", IREF / d_nnc, 3.0,
        f"Vgs = Vgs(m12) {vgs12:.2f} + body {BODY_N} + {VDS_BOT} V bottom-mirror headroom", ng=1)

    # Cc from GBW with both input pairs at gm/ID 11.65
    gm_in = 2 * IT / 2 * 11.65
    cc_total = gm_in / (2 * math.pi * GBW)
    side = math.sqrt(cc_total / 2 / CMIM)
    section("MILLER COMPENSATION",
            "Rz is a triode MOS gated from the FCS stack, so it tracks 1/gm of the output devices\n"
            "over bias and corner and keeps the zero in the left half-plane.")
    add("mzp", "pmos", "mp", "vbpf", "a", 12, 0.5, "Rz about 1.8 kohm at tt, set on the pm bench", ng=2)
    add("mzn", "nmos", "mn", "vbnf", "b", 6, 0.5, "Rz about 2.5 kohm at tt, set on the pm bench", ng=1)
    cap = f"cap_cmim w={side:.1f}u l={side:.1f}u"
    reason = f"Cc/2, {cc_total * 1e12:.2f} pF in all for GBW {GBW / 1e6:.0f} MHz"
    SECTIONS[-1][2].append((f"xccp out mp {cap}", reason))
    SECTIONS[-1][2].append((f"xccn out mn {cap}", reason))

    print(cell())

    # table checks
    for corner in ("tt", "ss_cold", "ff_hot"):
        v10 = vgs_at("nmos", corner, 2.0, IB / w_mb)
        v25 = vgs_at("nmos", corner, 2.0, IB / 4 / w_mb)
        print(f"V(ibias) at {corner}: {v10:.3f} V (10 uA), {v25:.3f} V (2.5 uA), bound 0.6 to 1.2 V",
              file=sys.stderr)
    for corner in ("tt", "ss_cold", "ff_hot"):
        vd = lookup("nmos", corner, 0.5, "id_w", IQ / w_on, "vdsat")
        vp = lookup("pmos", corner, 0.5, "id_w", IQ / w_op, "vdsat")
        print(f"output Vdsat at IQ, {corner}: nmos {vd:.3f} V, pmos {vp:.3f} V, 0.5 V from a rail",
              file=sys.stderr)


if __name__ == "__main__":
    main()
