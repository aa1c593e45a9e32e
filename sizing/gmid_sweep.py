#!/usr/bin/env python3
"""Sweeps sg13_hv devices into gm/ID tables, one CSV per device and corner."""
import argparse
import csv

import numpy as np

import kit

LENGTHS = {"nmos": [0.45, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0],
           "pmos": [0.4, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0]}
WIDTH = 5.0
VDS = 1.0
FIELDS = ["ids", "gm", "gds", "cgg", "vdss", "vth"]


def sweep(device, corner):
    sign = 1 if device == "nmos" else -1
    lines = [f"vd d 0 {sign * VDS}", "vg g 0 0"]
    saves = []
    for index, length in enumerate(LENGTHS[device]):
        lines.append(f"x{index} d g 0 0 sg13_hv_{device} w={WIDTH}u l={length}u ng=1")
        saves += [f"@n.x{index}.nsg13_hv_{device}[{field}]" for field in FIELDS]
    stop = sign * 2.5
    lines += [".control", "save " + " ".join(saves),
              f"dc vg 0 {stop} {sign * 0.01}",
              "wrdata sweep.txt " + " ".join(saves), ".endc", ".end"]
    folder, _ = kit.run(f"gmid_{device}", "\n".join(lines) + "\n", corner)
    data = np.loadtxt(folder / "sweep.txt")
    vgs = np.abs(data[:, 0])
    table = kit.ROOT / "build" / "tables" / f"{device}_{corner}.csv"
    table.parent.mkdir(parents=True, exist_ok=True)
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["l_um", "vgs", "id_w", "gm_id", "gm_gds", "ft_hz", "vdsat", "vth"])
        for index, length in enumerate(LENGTHS[device]):
            columns = {field: data[:, 2 * (index * len(FIELDS) + k) + 1]
                       for k, field in enumerate(FIELDS)}
            ids = np.abs(columns["ids"])
            keep = ids > 1e-9
            for row in np.nonzero(keep)[0]:
                gm = columns["gm"][row]
                writer.writerow([length, f"{vgs[row]:.3f}", f"{ids[row] / WIDTH:.5e}",
                                 f"{gm / ids[row]:.4f}", f"{gm / columns['gds'][row]:.1f}",
                                 f"{gm / (2 * np.pi * abs(columns['cgg'][row])):.4e}",
                                 f"{abs(columns['vdss'][row]):.4f}", f"{abs(columns['vth'][row]):.4f}"])
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    args = parser.parse_args()
    for corner in args.corners:
        for device in ("nmos", "pmos"):
            print(sweep(device, corner))


if __name__ == "__main__":
    main()
