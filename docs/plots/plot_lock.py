#!/usr/bin/env python3
"""Lock transient plot: vctrl and the reference-minus-feedback phase error against time.

Input: the lock_trace.csv that benches/loop.py writes in its run folder (one row a reference
edge: t_s, ref_minus_fb_ps, vctrl_v). Usage: plot_lock.py TRACE.csv OUT.png [TITLE]
When the run folder also holds step_trace.csv (the same bench: t_s from the first compared edge,
transistors_ps, model_ps), the model's phase error is drawn over the transistors' (model, from
the parameters that run measured).
"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: plot_lock.py TRACE.csv OUT.png [TITLE]")
    d = np.loadtxt(argv[1], delimiter=",", skiprows=1, ndmin=2)
    if d.shape[0] < 10 or d.shape[1] != 3:
        raise SystemExit("%s: not a lock trace" % argv[1])
    title = argv[3] if len(argv) > 3 else "closed loop, transistors (schematic), bench loop"
    t_us = d[:, 0] * 1e6
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=100)
    ax[0].plot(t_us, d[:, 2] * 1e3, lw=1)
    ax[0].set_ylabel("vctrl (mV)")
    ax[0].set_title(title, fontsize=9)
    ax[0].grid(alpha=0.3)
    ax[1].plot(t_us, d[:, 1], ".-", ms=2, lw=0.6, label="transistors (schematic)")
    step = pathlib.Path(argv[1]).with_name("step_trace.csv")
    if step.exists():
        m = np.loadtxt(step, delimiter=",", skiprows=1, ndmin=2)
        if m.shape[1] != 3 or m.shape[0] != d.shape[0]:
            raise SystemExit("%s: not the step trace of this run" % step)
        ax[1].plot((d[0, 0] + m[:, 0]) * 1e6, m[:, 2], "-", lw=0.8, label="model")
        ax[1].legend(fontsize=7)
    ax[1].axhline(25, color="r", lw=0.6, ls="--")
    ax[1].axhline(-25, color="r", lw=0.6, ls="--")
    ax[1].set_ylabel("ref - fb (ps)")
    ax[1].set_xlabel("time (us)")
    ax[1].grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
