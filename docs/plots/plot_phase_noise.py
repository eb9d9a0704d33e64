#!/usr/bin/env python3
"""Phase noise at the output by source, from the loop model at one corner.

Input: a parameter file (model/params/CORNER.json, written by benches/model.py from the corner's
schematic block runs). The output frequency (GHz, default 3.59375) is served by the band nearest
mid range of the loop's vctrl range, with the pump code that the logic drives. Each source's
output phase PSD (model/noise.py) is drawn as L(f) = 10 log10(S_phi / 2) dBc/Hz, and the title
gives the integrated jitter (10 kHz to 100 MHz). It is an estimate from .noise and the
oscillator's impulse sensitivity function, through the loop model, and the figure says so.
Usage: plot_phase_noise.py PARAMS.json OUT.png [F_GHZ] [RUN] [BAND]   (RUN: the run that made PARAMS)
"""
import json
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from model import linear, noise, rows  # noqa: E402


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: plot_phase_noise.py PARAMS.json OUT.png [F_GHZ] [RUN]")
    p = json.loads(pathlib.Path(argv[1]).read_text())
    f_out = float(argv[3]) * 1e9 if len(argv) > 3 else 3.59375e9
    run = argv[4] if len(argv) > 4 else p.get("generator", "?")
    nint, _ = rows.program(f_out, float(p["fref_hz"]))
    lo, hi = rows.loop_vctrl(p)
    bands = rows.serving_bands(p, f_out)
    if not bands:
        raise SystemExit("no band gives %.4f GHz" % (f_out / 1e9))
    band = min(bands, key=lambda b: abs(linear.vctrl_for(p, b, f_out, (lo, hi)) - 0.5 * (lo + hi)))
    if len(argv) > 5:                                 # a band named, e.g. the worst point's
        band = int(argv[5])
        if band not in bands:
            raise SystemExit("band %d does not give %.4f GHz in the loop's range" % (band, f_out / 1e9))
    icp = rows.icp_for(nint)
    f = np.logspace(4, 8, 400)
    psd, d = noise.source_psds(p, band, f_out, icp, f)
    jit = noise.jitter_estimate(p, band, f_out, icp)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for k in noise.SOURCES + ("total",):
        ax.semilogx(f, 10 * np.log10(psd[k] / 2), lw=2 if k == "total" else 1,
                    label="%s (%.3f ps)" % (k, jit["jitter_ps"] if k == "total"
                                            else jit["by_source_ps"][k]))
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title("corner %s, %.4f GHz, band %d: %.3f ps rms (10 kHz..100 MHz)\n"
                 "estimate from .noise and the oscillator's ISF, loop model; params: %s" % (
                     p.get("corner", "?"), f_out / 1e9, band, jit["jitter_ps"], run), fontsize=8)
    ax.axvline(d["crossover_hz"], color="k", lw=0.5, ls=":")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
