#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py -- the datasheet's plots from a signoff run
# ==============================================================================
"""Datasheet plots from a `signoff run signoff/wetgap.toml` (its run folders).

usage: plot_datasheet.py SPEC_DIR OUT_DIR
SPEC_DIR is build/signoff/wetgap/spec. Writes
  OUT_DIR/startup_tt.png    the tran bench at tt: VREF, CAL, READY
  OUT_DIR/vref_vs_temp.png  the tc bench's calibrated VREF at eight
                            temperatures, each corner's nominal run
  OUT_DIR/vref_mc.png       VREF before and after calibration over the mc
                            bench's samples
  OUT_DIR/code_hist.png     the SAR's codes over the same samples
The samples are read by doc/datasheet_tables.py's reader, and their count
comes from signoff/wetgap.toml; a sample that gave no figure is named on the
plot. The PNGs in doc/ are made by this script; the datasheet names the run.
"""
import math
import os
import statistics
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet_tables  # noqa: E402
import plot_demo  # noqa: E402

CONFIG = os.path.join(datasheet_tables.ROOT, "signoff", "wetgap.toml")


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


def mc_samples(spec_dir):
    try:
        _, rows = datasheet_tables.load_config(CONFIG)
        count   = datasheet_tables.mc_sample_count(rows)
        samples, empty, corner = datasheet_tables.read_samples(spec_dir, count)
    except datasheet_tables.Failure as error:
        sys.exit("plot_datasheet: %s" % error)
    heading = "%d of %d mismatch samples at %s (mc bench)" % (len(samples), count, corner)
    if empty:
        heading += "; no figure: %s" % datasheet_tables.samples_text(empty)
    return samples, heading


def vref_mc(samples, heading, out_png):
    before = [sample.before * 1e3 for sample in samples]
    after  = [sample.after * 1e3 for sample in samples]
    low    = 4 * math.floor(min(before + after) / 4)
    high   = 4 * math.ceil(max(before + after) / 4) + 4
    bins   = list(range(low, high + 1, 4))
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    tallest = 0
    for values, colour, label in ((before, "tab:orange", "before calibration (code 32)"),
                                  (after, "tab:blue", "after calibration")):
        mean, sigma, relative = datasheet_tables.spread(values)
        counts, _, _ = ax.hist(values, bins=bins, color=colour, alpha=0.55, edgecolor=colour,
                               label="%s: mean %.1f mV, sigma/mean %.2f %%" % (label, mean, relative * 100))
        tallest = max(tallest, max(counts))
    # room for the legend above the bars
    ax.set_ylim(0, tallest * 1.45)
    ax.axvline(600, color="0.3", lw=1, ls="--")
    ax.set_xlabel("VREF (mV), 4 mV bins")
    ax.set_ylabel("samples")
    ax.set_title("Wetgap VREF, " + heading, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(out_png, dpi=80)


def code_hist(samples, heading, out_png):
    codes = [sample.code for sample in samples]
    mean, sigma = statistics.fmean(codes), statistics.stdev(codes)
    counts = [codes.count(code) for code in range(datasheet_tables.CODE_TOP + 1)]
    fig, ax = plt.subplots(figsize=(6.4, 3.2))
    ax.bar(range(len(counts)), counts, width=0.8, color="tab:green",
           label="mean %.1f, sigma %.2f LSB" % (mean, sigma))
    ax.axvline(datasheet_tables.MID_CODE, color="0.3", lw=1, ls="--", label="mid-scale, code 32")
    ax.set_xlim(-1, datasheet_tables.CODE_TOP + 1)
    ax.set_ylim(0, max(counts) * 1.45)
    ax.set_xlabel("SAR code")
    ax.set_ylabel("samples")
    ax.set_title("Wetgap trim code, " + heading, fontsize=9)
    ax.grid(alpha=0.3, axis="y")
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(out_png, dpi=80)


def main(spec_dir, out_dir):
    os.makedirs(out_dir, exist_ok=True)
    samples, heading = mc_samples(spec_dir)
    plot_demo.main(os.path.join(spec_dir, "tran", "tt"), os.path.join(out_dir, "startup_tt.png"))
    vref_vs_temp(spec_dir, os.path.join(out_dir, "vref_vs_temp.png"))
    vref_mc(samples, heading, os.path.join(out_dir, "vref_mc.png"))
    code_hist(samples, heading, os.path.join(out_dir, "code_hist.png"))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
