"""Jitter and spur measurements: product code, tested in tests/test_spectrum.py.

integrated_jitter_from_psd()   rms jitter (s) of a one-sided phase PSD (rad^2/Hz) over a band.
tie_from_edges()               time-interval error of output edges against their best-fit line.
integrated_jitter_from_edges() rms jitter (s) over a band from edge times (Welch PSD of the TIE).
largest_spur()                 the largest spur (dBc) of the phase of edge times over a band.

Conventions: S_phi(f) is one-sided, in rad^2/Hz, so the phase variance over a band is its integral
and the rms jitter is sqrt(integral) / (2 pi f0). A sinusoidal phase modulation of peak A (rad)
gives two sidebands of (A / 2)^2 each against the carrier: 20 log10(A / 2) dBc (small A).
Every function raises MeasurementError (a ValueError) on missing or garbled input.
"""
import math

import numpy as np

from model.measure import MeasurementError, _times


def _positive(name, v):
    if not (isinstance(v, (int, float, np.floating, np.integer)) and np.isfinite(v) and v > 0):
        raise MeasurementError(f"{name} must be a positive finite number, not {v!r}")
    return float(v)


def integrated_jitter_from_psd(f, s_phi, f0, f_lo=1e4, f_hi=1e8):
    """rms jitter (s) = sqrt(integral of S_phi from f_lo to f_hi) / (2 pi f0).

    f: offset frequencies (Hz, strictly increasing, covering [f_lo, f_hi]); s_phi: one-sided
    phase PSD there (rad^2/Hz, >= 0); f0: the carrier (Hz). Between grid points the PSD is taken as
    a power law (exact for white and 1/f^n noise); a segment with a zero end is a straight line."""
    f0 = _positive("f0", f0)
    f_lo = _positive("f_lo", f_lo)
    f_hi = _positive("f_hi", f_hi)
    if f_hi <= f_lo:
        raise MeasurementError("f_hi must be above f_lo")
    fa = _times("f", f, minimum=2)
    s = np.asarray(s_phi, dtype=float)
    if s.shape != fa.shape:
        raise MeasurementError(f"s_phi has shape {s.shape}, f has {fa.shape}")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise MeasurementError("s_phi: must be finite and >= 0")
    if fa[0] <= 0 or fa[0] > f_lo * (1 + 1e-12) or fa[-1] < f_hi * (1 - 1e-12):
        raise MeasurementError(f"f ({fa[0]:.3g} .. {fa[-1]:.3g} Hz) does not cover "
                               f"{f_lo:.3g} .. {f_hi:.3g} Hz")
    # clip the grid to the band, with the PSD interpolated as a power law at the ends
    def at(x):
        j = int(np.clip(np.searchsorted(fa, x) - 1, 0, fa.size - 2))
        a, b = s[j], s[j + 1]
        if a > 0 and b > 0:
            k = math.log(b / a) / math.log(fa[j + 1] / fa[j])
            return a * (x / fa[j]) ** k
        return a + (b - a) * (x - fa[j]) / (fa[j + 1] - fa[j])
    inner = (fa > f_lo) & (fa < f_hi)
    x = np.concatenate(([f_lo], fa[inner], [f_hi]))
    y = np.concatenate(([at(f_lo)], s[inner], [at(f_hi)]))
    total = 0.0
    for j in range(x.size - 1):
        a, b, xa, xb = y[j], y[j + 1], x[j], x[j + 1]
        if a > 0 and b > 0 and a != b:
            k = math.log(b / a) / math.log(xb / xa)
            if abs(k + 1) < 1e-9:
                total += a * xa * math.log(xb / xa)
            else:
                total += a * xa / (k + 1) * ((xb / xa) ** (k + 1) - 1)
        else:
            total += 0.5 * (a + b) * (xb - xa)
    return math.sqrt(total) / (2 * math.pi * f0)


def tie_from_edges(t, cycles=None):
    """Time-interval error of edges against their least-squares line.

    t: edge times (s, increasing); cycles: the output cycle number of each edge (integers,
    increasing; default 0, 1, 2, ...: every edge). Returns (tie, f0): tie[i] = t[i] minus the
    fitted t0 + cycles[i] / f0 (s), and f0 the fitted frequency (Hz)."""
    ta = _times("t", t, minimum=8)
    if cycles is None:
        c = np.arange(ta.size, dtype=float)
    else:
        c = _times("cycles", cycles, minimum=8)
        if c.shape != ta.shape:
            raise MeasurementError(f"cycles has shape {c.shape}, t has {ta.shape}")
        if not np.all(c == np.round(c)):
            raise MeasurementError("cycles must be whole cycle numbers")
    cc = c - c.mean()
    slope = float(np.dot(cc, ta - ta.mean()) / np.dot(cc, cc))     # the period (s)
    if not slope > 0:
        raise MeasurementError("edge times do not advance with the cycle count")
    tie = ta - (ta.mean() + slope * cc)
    return tie, 1.0 / slope


SPACING_TOL = 0.5     # every edge spacing within this fraction of the record's mean spacing


def _edge_tie(t, cycles):
    """The TIE as one sample an edge, at the edges' mean rate fs = (n - 1) / (t[-1] - t[0]).

    A divider's edges (one a reference cycle) sample the phase once each, a small fraction of a
    sample off a uniform grid (a fractional divider's edges move by up to one VCO period, 1 / N of
    the reference period); the k-th sample is the k-th edge's TIE, not an interpolation between
    edges: a linear interpolation onto the uniform grid is a low-pass that read a tone at or near
    fs / 2 0.34 dB low at N = 12.5. So every edge must be there: an edge spacing that differs from the
    mean spacing by more than SPACING_TOL of it (a lost or doubled edge) fails."""
    tie, f0 = tie_from_edges(t, cycles)
    ta = np.asarray(t, dtype=float)
    n = ta.size
    dt = (ta[-1] - ta[0]) / (n - 1)
    gaps = np.diff(ta)
    if np.any(np.abs(gaps - dt) > SPACING_TOL * dt):
        j = int(np.argmax(np.abs(gaps - dt)))
        raise MeasurementError(f"edge spacing {gaps[j]:.4g} s at edge {j} is not within "
                               f"{SPACING_TOL:g} of the mean {dt:.4g} s: an edge is missing "
                               "or doubled (one sample an edge)")
    return tie, 1.0 / dt, f0


def integrated_jitter_from_edges(t, cycles=None, f_lo=1e4, f_hi=1e8, segments=1):
    """rms jitter (s) over [f_lo, f_hi] from edge times.

    The TIE (tie_from_edges), one sample an edge at the edges' mean rate fs (_edge_tie);
    its one-sided PSD is Welch's average of `segments` Hann-windowed segments with half overlap;
    the PSD bins whose frequencies lie in [f_lo, f_hi] are summed. The record must resolve f_lo
    (a segment of at least 2 / f_lo) and fs / 2 must reach f_hi. Returns (jitter_s, info)."""
    f_lo = _positive("f_lo", f_lo)
    f_hi = _positive("f_hi", f_hi)
    if f_hi <= f_lo:
        raise MeasurementError("f_hi must be above f_lo")
    if not (isinstance(segments, (int, np.integer)) and segments >= 1):
        raise MeasurementError(f"segments must be an integer >= 1, not {segments!r}")
    x, fs, f0 = _edge_tie(t, cycles)
    if f_hi > fs / 2 * (1 + 1e-9):
        raise MeasurementError(f"f_hi {f_hi:.3g} Hz is above half the edge rate ({fs / 2:.3g} Hz)")
    nseg = int(2 * x.size / (segments + 1)) if segments > 1 else x.size
    if nseg / fs < 2 / f_lo:
        raise MeasurementError(f"record too short: a segment of {nseg / fs:.3g} s does not "
                               f"resolve {f_lo:.3g} Hz")
    from scipy.signal import welch
    fr, pxx = welch(x - x.mean(), fs=fs, window="hann", nperseg=nseg, noverlap=nseg // 2,
                    detrend="linear", scaling="density", return_onesided=True)
    df = fr[1] - fr[0]
    band = (fr >= f_lo) & (fr <= f_hi)
    var = float(np.sum(pxx[band]) * df)
    return math.sqrt(var), {"fs_hz": fs, "f0_hz": f0, "resolution_hz": df,
                            "band_hz": (f_lo, f_hi), "f": fr, "psd_s2_hz": pxx}


def largest_spur(t, cycles=None, f_min=1e5, f_max=None):
    """The largest spur of the phase of edge times, in dBc, over [f_min, f_max].

    The TIE (one sample an edge, as in integrated_jitter_from_edges, rate fs) times 2 pi f0 is the phase
    (rad); its amplitude spectrum with a flat-top window (amplitude within 0.01 dB on or between
    bins) gives each tone's peak A, reported as 20 log10(A / 2) dBc. f_max defaults to fs / 2: the
    phase is seen once an edge, so a tone above fs / 2 is counted at its alias.

    A tone of peak A in an ordinary bin gives |X| = A sum(w) / 2, and its mirror image another
    A sum(w) / 2 at the negative frequency: A = 2 |X| / sum(w). At DC and at fs / 2 the image is
    the bin itself, and a tone A cos(pi k) there (the pattern of N + 1/2) gives |X| = A sum(w):
    A = |X| / sum(w). The flat-top lobe spans the bins around fs / 2 too, where that tone would
    read up to 2 x 0.966 A, so the component at fs / 2 (the windowed projection on (-1)^k) is
    taken out before the other bins are read and stands in the fs / 2 bin alone. A record of an
    odd number of samples drops its first one, so that fs / 2 is a bin. A tone within the lobe
    (4 bins) of fs / 2 but not at it overlaps its own image and is read with an error of up to
    6 dB; the fractional spurs of N + k/256 lie on multiples of fref / 256, at fs / 2 or far from
    it. Returns a dict: dbc, f_hz (the spur's offset), rbw_hz (the window's noise bandwidth: the
    resolution), band_hz."""
    f_min = _positive("f_min", f_min)
    x, fs, f0 = _edge_tie(t, cycles)
    if f_max is None:
        f_max = fs / 2
    f_max = _positive("f_max", f_max)
    if f_max > fs / 2 * (1 + 1e-9) or f_max <= f_min:
        raise MeasurementError(f"band {f_min:.3g} .. {f_max:.3g} Hz: not within 0 .. fs/2 = "
                               f"{fs / 2:.3g} Hz")
    if x.size % 2:
        x = x[1:]                   # an even record: fs / 2 is a bin
    n = x.size
    from scipy.signal import windows
    w = windows.flattop(n, sym=False)
    res = fs / n
    if f_min < 5 * res:
        raise MeasurementError(f"record too short: resolution {res:.3g} Hz for a band from "
                               f"{f_min:.3g} Hz (the flat-top lobe is 5 bins)")
    k = np.arange(n)
    xd = x - np.polyval(np.polyfit(k, x, 1), k)
    phase = 2 * math.pi * f0 * xd
    sw = float(np.sum(w))
    alt = np.where(k % 2 == 0, 1.0, -1.0)
    a_ny = float(np.dot(phase * w, alt)) / sw          # the fs / 2 component's amplitude
    spec = np.fft.rfft((phase - a_ny * alt) * w)
    amp = 2 * np.abs(spec) / sw                        # ordinary bins: the tone and its image
    amp[0] = abs(spec[0]) / sw                         # DC: its own image
    amp[-1] = abs(a_ny)                                # fs / 2: its own image
    fr = np.fft.rfftfreq(n, 1 / fs)
    band = np.nonzero((fr >= f_min) & (fr <= f_max))[0]
    if band.size == 0:
        raise MeasurementError("no frequency bin in the band")
    j = band[np.argmax(amp[band])]
    a = float(amp[j])
    dbc = 20 * math.log10(a / 2) if a > 0 else -math.inf
    enbw = n * np.sum(w ** 2) / np.sum(w) ** 2
    return {"dbc": dbc, "f_hz": float(fr[j]), "rbw_hz": float(enbw * res),
            "band_hz": (f_min, float(f_max)), "f0_hz": f0}
