#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py -- the datasheet's plots from a signoff run
# ==============================================================================
"""Datasheet plots from a `signoff run signoff/wetgap.toml` (its run folders).

usage: plot_datasheet.py SPEC_DIR OUT_DIR
SPEC_DIR is build/signoff/wetgap/spec. Writes OUT_DIR/startup_tt.png (the tran
bench at tt: VREF, CAL, READY) and OUT_DIR/vref_vs_temp.png (the tc bench's
calibrated VREF at eight temperatures, each corner's nominal run). The PNGs in
doc/ are made by this script; the datasheet names the run.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_demo  # noqa: E402


def read_sweep(path):
    """temp_c and vref_v columns of the tc bench's tc_sweep.txt"""
    with open(path) as handle:
        lines = handle.read().splitlines()
    names = lines[0].split()
    rows  = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    if not rows or "temp_c" not in names or "vref_v" not in names:
        sys.exit("plot_datasheet: %s holds no temp_c and vref_v columns" % path)
    return ([row[names.index("temp_c")] for row in rows],
            [row[names.index("vref_v")] * 1e3 for row in rows])


def vref_vs_temp(spec_dir, out_png):
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for corner in ("ss_cold", "tt", "ff_hot"):
        path = os.path.join(spec_dir, "tc", corner + "_vdd_1.2", "tc_sweep.txt")
        if not os.path.exists(path):
            sys.exit("plot_datasheet: %s missing" % path)
        temps, vref_mv = read_sweep(path)
        ax.plot(temps, vref_mv, marker="o", lw=1, label=corner)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREF (mV), calibrated")
    ax.set_title("Wetgap VREF against temperature, 1.2 V (tc bench)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out_png, dpi=80)


def main(spec_dir, out_dir):
    os.makedirs(out_dir, exist_ok=True)
    plot_demo.main(os.path.join(spec_dir, "tran", "tt"), os.path.join(out_dir, "startup_tt.png"))
    vref_vs_temp(spec_dir, os.path.join(out_dir, "vref_vs_temp.png"))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
