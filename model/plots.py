"""The command line's plots (model/cli.py), drawn with matplotlib (Agg) from the model's traces.

cold_start()   output frequency (the mean over each 50-cycle window, as rows.settle_time takes
               it), its error in ppm against +-100 ppm, and the logic's band, against time from
               reset (rows.cold_start's trace)
rate_change()  the same against time from the RATE write (rows.relock's trace)
phase_noise()  the output phase noise of each source and the total, L(f) = 10 log10(S_phi / 2)
               dBc/Hz (model/noise.py source_psds), with the integrated jitter: an estimate
Every title says that the figure is from the model and names the parameter file.
"""
import numpy as np

from model import noise, rows


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _lock_axes(path, t_us, f, target, t_band_us, band, settle_us, title, xlabel):
    plt = _plt()
    from matplotlib.ticker import MaxNLocator
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True, dpi=100)
    ax[0].plot(t_us, f / 1e9, lw=1)
    ax[0].axhline(target / 1e9, color="k", lw=0.5, ls=":")
    ax[0].axvline(settle_us, color="r", lw=0.6, ls="--")
    ax[0].set_ylabel("f_out (GHz)")
    ax[0].set_title(title, fontsize=8)
    ax[0].grid(alpha=0.3)
    ax[1].plot(t_us, np.clip((f / target - 1) * 1e6, -1000, 1000), lw=1)
    for y in (-rows.PPM, rows.PPM):
        ax[1].axhline(y, color="r", lw=0.6, ls="--")
    ax[1].set_ylim(-1050, 1050)
    ax[1].set_ylabel("error (ppm)")
    ax[1].grid(alpha=0.3)
    ax[2].step(t_band_us, band, where="post", lw=1)
    ax[2].yaxis.set_major_locator(MaxNLocator(integer=True))
    ax[2].set_ylabel("band")
    ax[2].set_xlabel(xlabel)
    ax[2].grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return path


def cold_start(path, tr, us, target, label):
    t, f = rows.window_freq(tr)
    return _lock_axes(
        path, t * 1e6, f, target, np.asarray(tr["t"]) * 1e6, tr["band"], us,
        "cold start to %.6f GHz: within %g ppm at %.3f us\n%s" % (target / 1e9, rows.PPM, us,
                                                                   label),
        "time from reset (us)")


def rate_change(path, tr, info, us, f1, f2, label):
    """tr: rows.relock's trace, the cold start to f1 and the run after the write at reference
    edge info["k_write"]; drawn from 2 us before the write."""
    t_w = tr["t"][info["k_write"] - 1]
    t, f = rows.window_freq(tr)
    sel = t >= t_w - 2e-6
    tb = np.asarray(tr["t"])
    selb = tb >= t_w - 2e-6
    return _lock_axes(
        path, (t[sel] - t_w) * 1e6, f[sel], f2, (tb[selb] - t_w) * 1e6,
        np.asarray(tr["band"])[selb], us,
        "rate change %.6f -> %.6f GHz (band %d -> %d): within %g ppm at %.3f us\n%s" % (
            f1 / 1e9, f2 / 1e9, info["band_from"], info["band_to"], rows.PPM, us, label),
        "time from the RATE write (us)")


def phase_noise(path, p, jit, icp, label):
    """jit: noise.jitter_estimate's result (its band and output frequency are drawn)."""
    plt = _plt()
    f = np.logspace(np.log10(jit["band_hz"][0]), np.log10(jit["band_hz"][1]), 400)
    psd, d = noise.source_psds(p, jit["band"], jit["f_out_hz"], icp, f)
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for k in noise.SOURCES + ("total",):
        ax.semilogx(f, 10 * np.log10(psd[k] / 2), lw=2 if k == "total" else 1,
                    label="%s (%.3f ps)" % (k, jit["jitter_ps"] if k == "total"
                                            else jit["by_source_ps"][k]))
    ax.axvline(d["crossover_hz"], color="k", lw=0.5, ls=":")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title("%.6f GHz, band %d: %.3f ps rms (%.0f kHz..%.0f MHz)\nan estimate from .noise "
                 "and the oscillator's ISF\n%s" % (
                     jit["f_out_hz"] / 1e9, jit["band"], jit["jitter_ps"],
                     jit["band_hz"][0] / 1e3, jit["band_hz"][1] / 1e6, label), fontsize=8)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return path
