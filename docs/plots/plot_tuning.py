#!/usr/bin/env python3
"""Tuning-curve plot: frequency against vctrl for every band, from the vco bench's tuning.csv
(columns corner, band, vctrl, f_ghz). Usage: plot_tuning.py TUNING.csv OUT.png [TITLE]"""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: plot_tuning.py TUNING.csv OUT.png [TITLE]")
    rows = list(csv.DictReader(open(argv[1])))
    if not rows:
        raise SystemExit("%s: no rows" % argv[1])
    bands = {}
    for r in rows:
        bands.setdefault(int(r["band"]), []).append((float(r["vctrl"]), float(r["f_ghz"])))
    corner = rows[0]["corner"]
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for b in sorted(bands):
        pts = sorted(bands[b])
        ax.plot([p[0] for p in pts], [p[1] for p in pts], lw=1, label=str(b))
    ax.axhspan(3.0, 4.0, color="g", alpha=0.08)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(argv[3] if len(argv) > 3 else
                 "VCO tuning curves, transistors (schematic), %s, bench vco" % corner,
                 fontsize=9)
    ax.legend(title="band", fontsize=6, ncol=2, loc="upper left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
