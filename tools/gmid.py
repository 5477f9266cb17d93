import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
}
LENGTHS = [0.15, 0.5, 1.0, 2.0, 4.0]
WIDTH = 10.0


def deck(device, polarity, length, section, temp, vds, vsb, rawfile):
    model = f"sky130_fd_pr__{device}"
    probe = f"@m.xm.m{model}"
    sign = 1 if polarity == "n" else -1
    junction = 0.29 * WIDTH
    return f"""* gm/ID sweep
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {section}
.temp {temp}
vd d 0 {sign * vds}
vg g 0 0
vb b 0 {-sign * vsb}
xm d g 0 b {model} w={WIDTH} l={length} ad={junction} as={junction} pd={2 * (WIDTH + 0.29)} ps={2 * (WIDTH + 0.29)}
.control
set num_threads=1
save {probe}[id] {probe}[gm] {probe}[gmbs] {probe}[gds] {probe}[vth] {probe}[vdsat] {probe}[cgg]
dc vg 0 {sign * 1.8} {sign * 0.01}
wrdata {rawfile} {probe}[id] {probe}[gm] {probe}[gmbs] {probe}[gds] {probe}[vth] {probe}[vdsat] {probe}[cgg]
.endc
.end
"""


def sweep(device, length, section, temp, vds, vsb, folder):
    polarity = DEVICES[device]
    table = Path(folder) / f"{device}_{length}.txt"
    path = Path(folder) / f"{device}_{length}.sp"
    path.write_text(deck(device, polarity, length, section, temp, vds, vsb, table))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if done.returncode != 0 or not table.exists():
        sys.exit(f"error: ngspice failed on {device} l={length}: {done.stdout[-400:]}")
    data = np.loadtxt(table)
    vgs, current, gm, gmb, gds, vth, vdsat, cgg = (data[:, 0], *data[:, 1::2].T)
    current = np.abs(current)
    keep = current > 1e-12
    return {
        "vgs": np.abs(vgs[keep]), "id_per_um": current[keep] / WIDTH, "gm_id": gm[keep] / current[keep],
        "eta": np.abs(gmb[keep] / gm[keep]), "intrinsic_gain": gm[keep] / np.maximum(gds[keep], 1e-15),
        "vth": np.abs(vth[keep]), "vdsat": np.abs(vdsat[keep]), "cgg_per_um": np.abs(cgg[keep]) / WIDTH,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--section", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vds", type=float, default=0.4)
    parser.add_argument("--vsb", type=float, default=0.0)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--gm-id", type=float, nargs="*", default=[8, 12, 16, 20])
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory() as folder:
        for device in DEVICES:
            for length in LENGTHS:
                if device.endswith("lvt") and length > 2:
                    continue
                table = sweep(device, length, arguments.section, arguments.temp, arguments.vds, arguments.vsb, folder)
                columns = list(table)
                np.savetxt(out / f"{device}_l{length}.csv", np.column_stack([table[name] for name in columns]),
                           delimiter=",", header=",".join(columns), comments="", fmt="%.6g")

                # SUMMARY AT CHOSEN gm/ID
                order = np.argsort(table["gm_id"])
                for target in arguments.gm_id:
                    if not table["gm_id"].min() <= target <= table["gm_id"].max():
                        continue
                    row = {name: np.interp(target, table["gm_id"][order], values[order]) for name, values in table.items()}
                    print(f"{device:14s} l={length:<4} gm/id={target:4.1f}  id/w={row['id_per_um'] * 1e6:8.3f} uA/um  "
                          f"vgs={row['vgs']:.3f}  vth={row['vth']:.3f}  vdsat={row['vdsat']:.3f}  eta={row['eta']:.3f}  "
                          f"gm/gds={row['intrinsic_gain']:.0f}")


if __name__ == "__main__":
    main()
