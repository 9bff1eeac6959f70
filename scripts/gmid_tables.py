#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice DC sweeps."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0)
WIDTH_UM = 5.0
CORNERS = {"tt": ("mos_tt", 27), "ss_cold": ("mos_ss", -40), "ss_hot": ("mos_ss", 85), "ff_cold": ("mos_ff", -40)}
VDS = 0.3
DELTA_VDS = 0.01


def spiceinit(folder):
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((models / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return models / "models"


def deck(models, device, corner, length, vds, out):
    library, temp = CORNERS[corner]
    sign = -1 if device == "pmos" else 1
    area = WIDTH_UM * 0.34e-6
    return f"""* gm/ID sweep {device} {corner} L={length}u
.lib {models}/cornerMOSlv.lib {library}
.temp {temp}
vd d 0 {sign * vds}
vg g 0 0
xm d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u as={area} ad={area} ps={2 * WIDTH_UM + 0.68}u pd={2 * WIDTH_UM + 0.68}u
.control
dc vg 0 {sign * 1.2} {sign * 0.005}
set wr_singlescale
set wr_vecnames
wrdata {out} i(vd)
.endc
.end
"""


def sweep(folder, models, device, corner, length, vds):
    name = f"{device}_{corner}_{length}_{vds}"
    out = folder / f"{name}.txt"
    (folder / f"{name}.sp").write_text(deck(models, device, corner, length, vds, out.name))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True)
    if result.returncode != 0 or not out.exists():
        sys.exit(f"ngspice failed on {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    data = np.loadtxt(out, skiprows=1)
    return np.abs(data[:, 0]), np.abs(data[:, 1])


def table(folder, models, device, corner):
    rows = []
    for length in LENGTHS_UM:
        vgs, current = sweep(folder, models, device, corner, length, VDS)
        _, current_up = sweep(folder, models, device, corner, length, VDS + DELTA_VDS)
        gm = np.gradient(current, vgs)
        gds = (current_up - current) / DELTA_VDS
        keep = current > 1e-12
        for v, i, m, d in zip(vgs[keep], current[keep], gm[keep], gds[keep]):
            rows.append((length, v, i / WIDTH_UM, m / i, m / d if d > 0 else np.inf))
    return np.array(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args()
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    models = spiceinit(folder)
    header = "l_um,vgs_v,id_per_um_a,gm_over_id_per_v,intrinsic_gain"
    for corner in args.corners:
        for device in ("nmos", "pmos"):
            rows = table(folder, models, device, corner)
            path = folder / f"sg13_lv_{device}_{corner}.csv"
            np.savetxt(path, rows, delimiter=",", header=header, comments="", fmt="%.6g")
            at_15 = [rows[(rows[:, 0] == length)][np.argmin(abs(rows[rows[:, 0] == length][:, 3] - 15))]
                     for length in LENGTHS_UM]
            summary = ", ".join(f"L={r[0]:g}u {r[2] * 1e6:.3g} uA/um gm/gds {r[4]:.0f}" for r in at_15)
            print(f"{path.name}: at gm/ID 15: {summary}")


if __name__ == "__main__":
    main()
