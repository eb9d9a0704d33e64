#!/usr/bin/env python3
"""A cold start of the loop model: output frequency and VCO band against time.

Input: a parameter file (model/params/CORNER.json from benches/model.py). The model (model/rows.py
cold_start: the logic's Python mirror closed around model/loop.py, from reset and vctrl = 0, with
RATE, GAIN (one VCO period in the corner's LSB, 5 % high: rows.GAIN_START_ERRORS[0]) and CTRL
written as docs/sequence.md's cold start, through the bias wait with hold, the band search and
the acquisition, noise off) runs to the target; the
frequency is the mean over each 50-cycle window (as rows.settle_time takes it), drawn also as
its error in ppm against +-100 ppm, and the band is the logic's band output. The figure is
from the model and says so, with the run that made the parameters.
Usage: plot_cold_start.py PARAMS.json OUT.png [F_GHZ] [RUN]
"""
import json
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from model import rows  # noqa: E402


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: plot_cold_start.py PARAMS.json OUT.png [F_GHZ] [RUN]")
    p = json.loads(pathlib.Path(argv[1]).read_text())
    f_t = float(argv[3]) * 1e9 if len(argv) > 3 else 3.6e9
    run = argv[4] if len(argv) > 4 else p.get("generator", "?")
    us, tr, _ = rows.cold_start(p, f_t)
    nint, frac = rows.program(f_t, float(p["fref_hz"]))
    target = (nint + frac / 256) * float(p["fref_hz"])
    t, f = rows.window_freq(tr)
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True, dpi=100)
    ax[0].plot(t * 1e6, f / 1e9, lw=1)
    ax[0].axhline(target / 1e9, color="k", lw=0.5, ls=":")
    ax[0].axvline(us, color="r", lw=0.6, ls="--")
    ax[0].set_ylabel("f_out (GHz)")
    ax[0].set_title("cold start to %.5f GHz, corner %s, GAIN %+.0f %% off: within 100 ppm at "
                    "%.2f us\nloop model with the logic's Python mirror; params: %s" % (
                        target / 1e9, p.get("corner", "?"), rows.GAIN_START_ERRORS[0] * 100, us,
                        run), fontsize=8)
    ax[0].grid(alpha=0.3)
    ax[1].plot(t * 1e6, np.clip((f / target - 1) * 1e6, -1000, 1000), lw=1)
    for y in (-100, 100):
        ax[1].axhline(y, color="r", lw=0.6, ls="--")
    ax[1].set_ylim(-1050, 1050)
    ax[1].set_ylabel("error (ppm)")
    ax[1].grid(alpha=0.3)
    ax[2].step(np.asarray(tr["t"]) * 1e6, tr["band"], where="post", lw=1)
    ax[2].set_ylabel("band")
    ax[2].set_xlabel("time from reset (us)")
    ax[2].grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
