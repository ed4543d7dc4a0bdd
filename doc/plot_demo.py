#!/usr/bin/env python3
# ==============================================================================
# plot_demo.py -- start-up and calibration plot of make demo
# ==============================================================================
"""usage: plot_demo.py RUN_DIR OUT.png

RUN_DIR holds tran_wave.txt, the tran bench's wrdata table (a header line of
names, then one row a point).
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ["time", "v(vref)", "v(vdd)", "v(caln)", "v(ready)", "v(up)"]


def read(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        sys.exit("plot_demo: %s is empty" % path)
    names = lines[0].split()
    missing = [c for c in COLUMNS if c not in names]
    if missing:
        sys.exit("plot_demo: %s has no column %s" % (path, ", ".join(missing)))
    rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    if not rows:
        sys.exit("plot_demo: no data in %s" % path)
    return {c: [row[names.index(c)] for row in rows] for c in COLUMNS}


def main(run_dir, out_png):
    data    = read("%s/tran_wave.txt" % run_dir)
    t_us    = [t * 1e6 for t in data["time"]]
    vref_mv = [v * 1e3 for v in data["v(vref)"]]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})
    top.plot(t_us, vref_mv, color="tab:blue", lw=1)
    top.set_ylabel("VREF (mV)")
    top.set_ylim(0, max(700, max(vref_mv) * 1.05))
    top.grid(alpha=0.3)
    top.set_title("Wetgap start-up and calibration, %s" % run_dir.rstrip("/").split("/")[-1])
    bottom.plot(t_us, data["v(vdd)"], color="0.6", lw=1, label="VDD")
    bottom.plot(t_us, data["v(up)"], color="tab:purple", lw=1, label="UP")
    bottom.plot(t_us, data["v(caln)"], color="tab:orange", lw=1, label="CAL")
    bottom.plot(t_us, data["v(ready)"], color="tab:green", lw=1, label="READY")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center right", fontsize=8)
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out_png, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
