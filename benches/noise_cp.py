#!/usr/bin/env python3
"""Noise of the charge pump and of the reference receiver, for the loop model's noise sources
(params["noise"]["cp"] and ["ref"]). An estimate from ngspice's .noise at DC operating points of
the schematic (ngspice has no periodic noise analysis, and its devices are silent in transient);
each figure says so where it is printed.

  cp_noise(c, netlist_path, folder, icp, vctrl, pulse_s=None)
      -> {"s_i_white_a2_hz", "s_i_flicker_a2", "s_i_peak_a2_hz", "f_peak_hz", "q_peak",
          "fit_err", "on_fraction"}
      The pump at code icp with up = 1 and dn = 1 (both sources into vctrl, as during a pulse),
      fed by its own bias cell (whose noise it mirrors), en, hold and the code through lg_drv,
      vctrl forced at `vctrl` by a source: the output current's noise is the current into that
      source, sensed by a 1 ohm transresistance (a controlled source, noiseless). Its pmos gate
      pb and joined node xj are held at those of an idle copy beside it (the balance amplifier
      sets them while idle), whose noise through pb counts as an independent source: an upper
      estimate, as in the cell the balance loop makes the pmos current follow the nmos current
      below its bandwidth.
      S_i(f) = white + flicker / f + peak / (1 + Q^2 (f / f0 - f0 / f)^2) (A^2/Hz, one-sided),
      fitted over CP_FIT_BAND (fit_white_flicker_peak): the third term is the balance loop's
      band-pass peak (the idle copy's loop noise reaching the output through pb), the power
      response of a second-order band-pass of centre f0 (f_peak_hz), quality factor Q (q_peak,
      -3 dB bandwidth f0 / Q) and peak density `peak` (s_i_peak_a2_hz), |H|^2 of
      H(s) = (w0 / Q) s / (s^2 + (w0 / Q) s + w0^2), a second-order loop's resonance: it rises
      as f^2 below f0 and falls as 1 / f^2 above it.
      fit_err: the fit's worst relative error over CP_FIT_BAND (refused above FIT_TOL).
      on_fraction = the up/dn pulse width at zero phase error (benches/blocks.py
      pfd_pulse, a transient of the PFD driving the pump; or pulse_s, that width as the caller
      measured it) x fref: the share of time the pump's noise reaches vctrl when the loop is
      locked.
  ref_noise(c, netlist_path, folder) -> {"s_t_white_s2_hz", "s_t_flicker_s2"}
      The reference receiver (ref_rx of benches/drivers.sp) as benches/loop.py feeds it: the
      250 MHz sine source behind 50 ohm and the 100 fF pad, loaded by the PFD's ref input
      (pfd_in_load of benches/drivers.sp: the PFD's clock gates). How:
        1. a transient of the sine gives the slope SR of the pad node at the receiver's
           switching point (the input level at which its output crosses vdd / 2, found by a DC
           sweep of the input) and the 10-90 % rise time t_r of the receiver's first stage;
        2. .noise at DC input levels around that point (the output at 30, 50 and 70 % of vdd)
           gives the input-referred noise S_v(f) (referred to the pad node; the pad and 50 ohm
           source are in the deck, so their noise is in it), averaged over the three points and
           fitted as a + b / f over FIT_BAND;
        3. a threshold crossing turns a voltage noise v into a timing error v / SR, so
           s_t_flicker_s2 = b / SR^2 (the slow part moves every edge alike); the white part is
           sampled once an edge: its variance a B / SR^2, with B = 1 / (2 t_r) the bandwidth of
           the receiver at the crossing, folds into 0 .. fref / 2, so
           s_t_white_s2_hz = 2 (a B / SR^2) / fref (and at least a / SR^2, the unfolded density).
      SI units, one-sided.

Each function uses spice.run (the default solver: KLU breaks .noise) and raises
spice.SimulationError when it can't measure. Run alone (`python3 benches/noise_cp.py` with the
SIGNOFF_* variables of a signoff command bench, e.g. through `signoff sim`), it prints the
figures for code 0 at vctrl 0.35 V.
"""
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import spice, blocks  # noqa: E402

FIT_BAND = (1e3, 1e8)        # Hz, where the reference's PSD is fitted as white + flicker / f
NOISE_SWEEP = "dec 10 1k 1g"
FIT_TOL = 0.35               # the fit's worst relative error over its band before it is refused
# The pump's fit band: from 1 kHz to 3 times past the balance loop's peak (147 to 189 MHz at tt).
# Above 500 MHz the pump's own white noise falls (at 1 GHz the spectrum is 5.9e-22 A^2/Hz at code
# 1, 0.375 V, below the 6.3e-22 white level: a pole of the pump's own, not identified here),
# which no term models: the three terms fitted to 1 GHz came within 44 %
# (code 1, 0.375 V) and 33 % (code 0, 0.35 V), held at the low end by that fall (a minimax fit
# to 1 GHz reaches 22 % only with the white level 21 % below the measured one from 1 kHz to
# 10 MHz, where the loop passes it). From the band's top to the sweep's end the fit is checked
# as an upper estimate: it may exceed the measured spectrum by any amount (the noise is lower
# than the model there), but not fall below it by more than FIT_TOL.
CP_FIT_BAND = (1e3, 5e8)
PEAK_F0_RANGE = (1e5, 1e9)   # Hz, where the fit looks for the peak's centre
PEAK_Q_RANGE = (0.1, 30.0)   # and its quality factor
R_SRC = 50.0                 # the reference source's resistance (benches/loop.py)
C_PAD = "100f"               # the reference pad (scaled by cscale, as benches/loop.py does)
# The receiver's DC sweep, V a point: 1 mV, and where that stops on its step, 0.2 mV. At the
# slow process's -20 C, 0.665 V crossing the 1 mV sweep stopped at 0.334 V, in the receiver's
# steepest part (two inverters of high gain at the cold end), and ran whole at 0.5, 0.2 and
# 0.1 mV (docs/notes/crossings-step-stops.md).
REF_DC_STEPS_V = (1e-3, 2e-4)


def fit_white_flicker(f, s, band=FIT_BAND, tol=FIT_TOL):
    """(white, flicker) of s(f) = white + flicker / f over band: least squares on the relative
    error. Raises ValueError on missing or garbled input or a poor fit."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.shape != s.shape or f.size < 4 or not np.all(np.isfinite(f)) or not np.all(np.isfinite(s)):
        raise ValueError("noise spectrum missing or garbled")
    m = (f >= band[0] * 0.999) & (f <= band[1] * 1.001)
    if m.sum() < 4 or np.any(s[m] <= 0):
        raise ValueError("noise spectrum has too few positive points in the fit band")
    fm, sm = f[m], s[m]
    a = np.column_stack([1 / sm, 1 / (fm * sm)])
    (white, flicker), *_ = np.linalg.lstsq(a, np.ones_like(sm), rcond=None)
    if white < 0:
        white = 0.0
        flicker = float(np.sum(1 / (fm * sm)) / np.sum(1 / (fm * sm) ** 2))
    if flicker < 0:
        flicker = 0.0
        white = float(np.sum(1 / sm) / np.sum(1 / sm ** 2))
    err = np.max(np.abs((white + flicker / fm) / sm - 1))
    if not err <= tol:
        raise ValueError("white + flicker / f fits the spectrum only within %.0f %%" % (err * 100))
    return float(white), float(flicker)


def peak_shape(f, f0, q):
    """The balance loop's peak term, normalised to 1 at f0: the power response of a second-order
    band-pass, 1 / (1 + Q^2 (f / f0 - f0 / f)^2). Its integral over 0..inf is pi f0 / (2 Q)
    (the band-pass's noise bandwidth, pi / 2 times its -3 dB bandwidth f0 / Q)."""
    f = np.asarray(f, dtype=float)
    return 1.0 / (1.0 + q ** 2 * (f / f0 - f0 / f) ** 2)


def _three_terms(fm, sm, f0, q):
    """(white, flicker, peak) >= 0 for given f0, Q: non-negative least squares on the relative
    error, and the relative errors."""
    from scipy.optimize import nnls
    a = np.column_stack([np.ones_like(fm), 1 / fm, peak_shape(fm, f0, q)]) / sm[:, None]
    x, _ = nnls(a, np.ones_like(sm))
    return x, a @ x - 1


def fit_white_flicker_peak(f, s, band=CP_FIT_BAND, tol=FIT_TOL):
    """s(f) = white + flicker / f + peak peak_shape(f, f0, q) over band (least squares on the
    relative error; white, flicker, peak >= 0 solved for each (f0, Q), f0 and Q searched on a
    grid in PEAK_F0_RANGE x PEAK_Q_RANGE and refined by Powell's method from its best point:
    deterministic). Points above band (up to the spectrum's end) are checked as an upper
    estimate: the fit may not fall below them by more than tol. Returns {"white", "flicker",
    "peak", "f0", "q", "err"} (err the worst relative error over band). Raises ValueError on
    missing or garbled input or a poor fit."""
    from scipy.optimize import minimize
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.shape != s.shape or f.ndim != 1 or f.size < 8 or not np.all(np.isfinite(f)) or \
            not np.all(np.isfinite(s)):
        raise ValueError("noise spectrum missing or garbled")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("noise spectrum's frequencies are not positive and increasing")
    m = (f >= band[0] * 0.999) & (f <= band[1] * 1.001)
    if m.sum() < 8 or np.any(s[m] <= 0):
        raise ValueError("noise spectrum has too few positive points in the fit band")
    if f[m][-1] / f[m][0] < 100:
        raise ValueError("noise spectrum spans less than two decades of the fit band")
    fm, sm = f[m], s[m]
    lf = np.log(PEAK_F0_RANGE)
    lq = np.log(PEAK_Q_RANGE)

    def cost(p):
        return float(np.sum(_three_terms(fm, sm, math.exp(p[0]), math.exp(p[1]))[1] ** 2))
    grid = [(a, b) for a in np.linspace(lf[0], lf[1], 41) for b in np.linspace(lq[0], lq[1], 25)]
    start = min(grid, key=cost)
    res = minimize(cost, np.array(start), method="Powell",
                   bounds=[tuple(lf), tuple(lq)], options={"xtol": 1e-6, "ftol": 1e-12})
    best = res.x if res.fun <= cost(start) else np.array(start)
    f0, q = math.exp(best[0]), math.exp(best[1])
    (white, flicker, peak), r = _three_terms(fm, sm, f0, q)
    err = float(np.max(np.abs(r)))
    if not err <= tol:
        raise ValueError("white + flicker / f + band-pass peak fits the spectrum only within "
                         "%.0f %% (f0 %.4g Hz, Q %.3g)" % (err * 100, f0, q))
    up = f > band[1] * 1.001
    if np.any(up):
        if np.any(s[up] <= 0):
            raise ValueError("noise spectrum not positive above the fit band")
        mod = white + flicker / f[up] + peak * peak_shape(f[up], f0, q)
        low = np.min(mod / s[up] - 1)
        if not low >= -tol:
            raise ValueError("the fit falls %.0f %% below the spectrum above the fit band"
                             % (-low * 100))
    return {"white": float(white), "flicker": float(flicker), "peak": float(peak),
            "f0": float(f0), "q": float(q), "err": err}


def _noise_table(folder, name):
    """Frequency and the one-sided PSD: ngspice writes the noise spectra as densities (V/sqrt(Hz))."""
    a = blocks._load(folder, name + ".txt", 2, nmin=4)
    return a[:, 0], a[:, 1] ** 2


def cp_noise(c, netlist_path, folder, icp, vctrl, pulse_s=None):
    """The pump's output current noise while on, and its on-time fraction; see the module's text.
    pulse_s: the up/dn pulse width at zero phase error (blocks.pfd_pulse) when the caller has
    measured it at this corner in this run (the model bench); None runs pfd_pulse here."""
    code = blocks._check_code(icp)
    vctrl = float(vctrl)
    if not 0.05 < vctrl < c["vdd"] - 0.05:
        raise ValueError("vctrl %r is outside the pump's range" % vctrl)
    if pulse_s is not None:
        pulse_s = float(pulse_s)
        if not (math.isfinite(pulse_s) and 0 < pulse_s < 1.0 / c["fref"]):
            raise ValueError("pulse_s %r is not a pulse width within a reference period"
                             % (pulse_s,))
    name = "cp_noise_%d_%03d" % (code, int(round(vctrl * 1000)))
    # the pump pumping (up = dn = 1) beside an idle pump on the same vctrl: the idle pump's
    # balance sets the pmos sources' gate pb, which the pump keeps through a pulse (its
    # compensation capacitor), and its joined node xj (blocks.balanced_pumps): pb and xj of the
    # pumping copy are held at the idle copy's. The idle copy's noise reaches the output through
    # pb as a second, independent source, where in the cell the balance loop makes the pmos
    # current follow the nmos current below its bandwidth: an upper estimate of the pump's noise.
    body = (".option method=trap %s\nvs vdd 0 {vdd}\n" % blocks.DC_OPTIONS +
            blocks._pump("", 1, 1, "{vdd}", "0", code, "vo") +
            blocks._pump("i", 0, 0, "{vdd}", "0", code, "voi") +
            "vmi voi vx 0\nepbn xc.pb 0 xci.pb 0 1\nexjn xc.xj 0 xci.xj 0 1\n" +
            "vsense vo vx 0\nvx vx 0 dc %.6f ac 1\nhsense no 0 vsense 1\n" % vctrl +
            ".noise v(no) vx %s\n" % NOISE_SWEEP +
            ".control\nrun\nsetplot noise1\nwrdata %s.txt onoise_spectrum\n.endc\n" % name)
    blocks._run(c, netlist_path, folder, name, body)
    f, s = _noise_table(folder, name)
    if not f[-1] >= CP_FIT_BAND[1] * 0.999:
        raise spice.SimulationError("%s: the spectrum ends at %g Hz, below the fit band's %g"
                                    % (name, f[-1], CP_FIT_BAND[1]))
    try:
        fit = fit_white_flicker_peak(f, s)
    except ValueError as e:
        raise spice.SimulationError("%s: %s" % (name, e))
    width = blocks.pfd_pulse(c, netlist_path, folder) if pulse_s is None else pulse_s
    return {"s_i_white_a2_hz": fit["white"], "s_i_flicker_a2": fit["flicker"],
            "s_i_peak_a2_hz": fit["peak"], "f_peak_hz": fit["f0"], "q_peak": fit["q"],
            "fit_err": fit["err"], "on_fraction": float(width * c["fref"])}


def _ref_front(c, source):
    """The reference path of benches/loop.py: source, 50 ohm, pad, ref_rx, and the PFD's ref
    input as its load (pfd_in_load: the 2-fin gates of the PFD's clock input, without the
    PFD's dynamic nodes, which have no DC operating point)."""
    return (".option method=trap\nvs vdd 0 {vdd}\n"
            "vrefs refs 0 %s\nrrefs refs refin %g\ncpad refin 0 {%s*cscale}\n"
            "xrefrx vdd 0 refin ref ref_rx\ncwref ref 0 {cwire}\n"
            "xpl vdd 0 ref pfd_in_load\n") % (source, R_SRC, C_PAD)


def ref_noise(c, netlist_path, folder):
    """The reference receiver's output timing noise; see the module's text."""
    r = ref_noise_detail(c, netlist_path, folder)
    return {"s_t_white_s2_hz": r["s_t_white_s2_hz"], "s_t_flicker_s2": r["s_t_flicker_s2"]}


def ref_noise_detail(c, netlist_path, folder):
    """ref_noise with the figures behind it: slope_v_s (SR), rise_s (t_r), vth_v, s_v_white
    (a, V^2/Hz) and s_v_flicker (b, V^2)."""
    vdd = c["vdd"]
    # 1. the switching point: a DC sweep of the input (REF_DC_STEPS_V: a sweep that stops on
    #    its step is run again at the finer step, the next point's guess nearer its solution)
    name = "ref_rx_dc"
    for j, step in enumerate(REF_DC_STEPS_V):
        body = _ref_front(c, "0") + ".dc vrefs 0 %g %g\n.control\nrun\nwrdata %s.txt v(ref) " \
            "v(xrefrx.mid)\n.endc\n" % (vdd, step, name)
        try:
            blocks._run(c, netlist_path, folder, name, body)
            break
        except spice.SimulationError as e:
            if j + 1 == len(REF_DC_STEPS_V) or "timestep too small" not in str(e).lower():
                raise
            os.replace(pathlib.Path(folder) / (name + ".log"),
                       pathlib.Path(folder) / ("%s.step%d.log" % (name, j)))
    a = blocks._load(folder, name + ".txt", 4)
    vin, vout = a[:, 0], a[:, 1]
    if not (vout[0] < 0.1 * vdd and vout[-1] > 0.9 * vdd):
        raise spice.SimulationError("%s: the receiver does not switch over the supply" % name)
    levels = []
    for frac in (0.3, 0.5, 0.7):
        k = np.where((vout[:-1] < frac * vdd) & (vout[1:] >= frac * vdd))[0]
        if len(k) != 1:
            raise spice.SimulationError("%s: no single crossing of %.0f %% of vdd" % (name, frac * 100))
        i = k[0]
        levels.append(vin[i] + (frac * vdd - vout[i]) * (vin[i + 1] - vin[i]) / (vout[i + 1] - vout[i]))
    vth = levels[1]
    # 2. the slope of the pad node at vth and the first stage's rise time, from the sine
    tref = 1.0 / c["fref"]
    name = "ref_rx_tran"
    body = _ref_front(c, "sin(%g %g %g 0 0 0)" % (vdd / 2, vdd / 2, c["fref"])) + (
        ".tran 0.5p %g 0 1p\n.control\nrun\nwrdata %s.txt v(refin) v(xrefrx.mid) v(ref)\n.endc\n"
        % (3 * tref, name))
    blocks._run(c, netlist_path, folder, name, body)
    a = blocks._load(folder, name + ".txt", 6)
    t, vpad, vmid = a[:, 0], a[:, 1], a[:, 3]
    late = t > 1.5 * tref          # the second rising crossing of the source (at 2 tref) on
    tc = blocks.crossings(t[late], vpad[late], vth, True)
    if len(tc) < 1:
        raise spice.SimulationError("%s: the pad node never crosses %g V" % (name, vth))
    k = int(np.searchsorted(t, tc[0]))
    sr = float((vpad[k + 2] - vpad[k - 2]) / (t[k + 2] - t[k - 2]))
    # the first stage inverts: its falling edge after the pad's rising crossing
    f90 = blocks.crossings(t[late], vmid[late], 0.9 * vdd, False)
    f10 = blocks.crossings(t[late], vmid[late], 0.1 * vdd, False)
    f90 = f90[np.abs(f90 - tc[0]) < 0.2 * tref]
    f10 = f10[np.abs(f10 - tc[0]) < 0.2 * tref]
    if len(f90) != 1 or len(f10) != 1 or sr <= 0:
        raise spice.SimulationError("%s: no edge of the receiver's first stage" % name)
    t_r = float(f10[0] - f90[0])
    if not 0 < t_r < 0.25 * tref:
        raise spice.SimulationError("%s: first-stage edge of %g s" % (name, t_r))
    # 3. input-referred noise at the bias points (referred to the pad node through the source:
    #    at the fit band's frequencies the pad's 5 ps pole does not matter)
    spectra = []
    for j, lv in enumerate(levels):
        name = "ref_rx_noise_%d" % j
        body = _ref_front(c, "dc %.6f ac 1" % lv) + ".noise v(ref) vrefs %s\n" % NOISE_SWEEP + \
            ".control\nrun\nsetplot noise1\nwrdata %s.txt inoise_spectrum\n.endc\n" % name
        blocks._run(c, netlist_path, folder, name, body)
        f, s = _noise_table(folder, name)
        spectra.append(s)
    s_v = np.mean(spectra, axis=0)
    try:
        white, flicker = fit_white_flicker(f, s_v)
    except ValueError as e:
        raise spice.SimulationError("ref_rx_noise: %s" % e)
    bw = 1.0 / (2.0 * t_r)
    sigma2 = white * bw / sr ** 2
    s_white = max(2.0 * sigma2 / c["fref"], white / sr ** 2)
    return {"s_t_white_s2_hz": float(s_white), "s_t_flicker_s2": float(flicker / sr ** 2),
            "slope_v_s": sr, "rise_s": t_r, "vth_v": float(vth), "s_v_white": white,
            "s_v_flicker": flicker}


def main():
    c = spice.corner()
    folder = c["dir"]
    out = {}
    try:
        n = cp_noise(c, c["netlist"], folder, 0, 0.35)
        r = ref_noise_detail(c, c["netlist"], folder)
    except (spice.SimulationError, ValueError) as e:
        print("error: %s" % e, file=sys.stderr)
        return 1
    out.update({"cp_" + k: v for k, v in n.items()})
    out.update({"ref_" + k: v for k, v in r.items()})
    for k, v in out.items():
        print("%s = %.4g" % (k, v))
    print("(estimates from .noise at DC operating points, schematic)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
