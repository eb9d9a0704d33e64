#!/usr/bin/env python3
"""DTC delay noise of one edge: an estimate from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the timing noise
of a DTC edge is estimated from two kinds of simulation of circuits/dtc.sp, fed by the bias cell:

1. A short transient (codes 0 and 255, one trigger each, after one warm-up trigger, clk at
   4.0 GHz, benches/dtc.py's deck) gives the ramp's bias points and times: the ramp start (s
   rising through vdd/2), the comparator's trip (cmp rising through vdd/2), the ramp node's
   voltage and slope at the trip, and the code range: its top is code 255's start (no plate
   step; found from its slope 60 to 90 ps after the start), its bottom code 0's start (that slope
   times T(255) - T(0) below the top).
   T(k) = trip - start is the time over which the ramp current's noise is integrated.
2. .noise (ngspice's default solver; KLU breaks .noise) at those bias points, with the DTC held
   in its ramp state (the latch node sb held at vss by a bench source, so s = vdd, the mirror
   and its cascode conducting, the plates at vss; clk low and the flop's dynamic node qb held
   low, as while a ramp runs) and the ramp node held by a bench voltage source at the bias
   voltage:
   - the short-circuit noise current into the ramp node (read by a current probe on that
     source: a current-controlled voltage source of 1 V/A, part of the bench, not of the
     circuit) at three voltages: the top of the code range (code 255's start), its bottom
     (code 0's start) and the comparator's trip. This holds every source that reaches the
     ramp current: the mirror and its cascode, the filter resistor, the diode and the bias cell
     behind the filter;
   - the comparator's output noise with its input held at the trip voltage (found by a dc
     sweep for cmp = vdd/2), and its low-frequency gain from the same analysis.

From these (one-sided spectra):
- ramp, white: the floor S_w of the current noise (its median from 0.2 to 2 GHz, above the
  mirror's flicker and the filter corner) integrated over the ramp time: the charge noise of a
  window T is S_w T / 2, and sigma_t = sigma_Q / I, with I the ramp current at the trip (a charge
  error dQ moves the trip by dQ / I). The code range (between its top and bottom bias points)
  and the part below it (bottom to trip) each use the mean of their two end spectra; the
  variance is averaged over the codes (the mid-code ramp time).
- comparator: the output noise integrated from 1 kHz to 100 GHz over the low-frequency gain
  squared (the input-referred noise within the comparator's own bandwidth), over the ramp's
  slope at the trip.
- sigma_edge_s: the root sum of squares of the two: the white delay noise of one edge.
- s_t_flicker_s2: below 1/T a current error dI moves the edge by T dI / I, so the timing
  spectrum is (T / I)^2 (S_i(f) - S_w); with the comparator's input flicker over its slope
  squared. Both are given as one 1/f term, S_t(f) = s_t_flicker_s2 / f (one-sided, s^2/Hz): the
  coefficient that has the same integral from 10 kHz to 100 MHz (the jitter row's band) as the
  simulated low-frequency excess, which holds the mirror's flicker and the filter resistor's
  noise below the filter corner (a Lorentzian, not a 1/f: this lumps it).
Left out: the noise of the retiming flop, the latch, the nor and the output buffer (a few gates
with fast edges), and the supply (ideal in the benches).

dtc_noise(c, netlist_path, folder) -> {"sigma_edge_s", "s_t_flicker_s2"} (stable, for the model
bench); run alone (signoff command bench, cells dtc and bias) it prints sigma_edge_ps,
s_t_flicker_ps2 (the same coefficient in ps^2), flicker_rms_10k_100m_ps (the flicker term's rms
over the jitter row's band) and, as comments, the parts.
"""
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches import dtc  # noqa: E402

FCLK = 4.0e9
FBAND = (1e4, 1e8)        # the jitter row's band, for the equivalent flicker coefficient
FWHITE = (2e8, 2e9)       # where the ramp current's white floor is read
FSTART, FSTOP, PPD = 1e3, 1e11, 10   # .noise sweep (points a decade)


def _meas_times(c, netlist_path, folder):
    """Ramp start, trip, start voltages and the slope at the trip, codes 0 and 255 (transient)."""
    vdd = c["vdd"]
    codes = [0, 255]
    text, limits, _ = dtc.deck(c, netlist_path, codes, FCLK, 1, "noise bias points", maxstep="2p")
    half = vdd / 2
    ctl = [".control", "run"]
    for k, (tdiv, _, _) in enumerate(limits):
        ctl += ["meas tran ts%d when v(xdtc.s)=%g rise=1 td=%.6e" % (k, half, tdiv),
                "meas tran tt%d when v(xdtc.cmp)=%g rise=1 td=%.6e" % (k, half, tdiv),
                "meas tran vt%d find v(xdtc.t) at=$&tt%d" % (k, k),
                "let ta = tt%d - 10e-12" % k, "let tb = tt%d + 10e-12" % k,
                "meas tran u%d find v(xdtc.t) at=$&ta" % k,
                "meas tran w%d find v(xdtc.t) at=$&tb" % k,
                "let sl%d = (w%d - u%d) / 20e-12" % (k, k, k),
                # the ramp node 60 and 90 ps after the start (code 255: the code range's slope)
                "let t60 = ts%d + 60e-12" % k, "let t90 = ts%d + 90e-12" % k,
                "meas tran va%d find v(xdtc.t) at=$&t60" % k,
                "meas tran vb%d find v(xdtc.t) at=$&t90" % k,
                "echo bp%d = $&ts%d $&tt%d $&vt%d $&sl%d $&va%d $&vb%d" % (
                    k, k, k, k, k, k, k)]
    ctl += [".endc"]
    text = text.replace("\n.end\n", "\n" + "\n".join(ctl) + "\n.end\n")
    # the deck's own .meas lines run too (batch measures of the delays); they are not needed here
    log = spice.run(folder, "noise_dtc_tran", text)
    bp = []
    for k in range(len(codes)):
        m = re.search(r"^bp%d = (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)" % k, log, re.M)
        if not m:
            raise spice.SimulationError("noise_dtc_tran: bias points of code %d not measured"
                                        % codes[k])
        ts, tt, vt, sl, va, vb = (float(x) for x in m.groups())
        if not (tt > ts > 0 and sl < 0 and va > vt and va > vb > vt):
            raise spice.SimulationError("noise_dtc_tran: code %d: bad bias points %s"
                                        % (codes[k], m.groups()))
        bp.append({"t_ramp": tt - ts, "v_trip": vt, "slope_trip": -sl,
                   "slope_start": (va - vb) / 30e-12, "v_60ps": va})
    # code 255's ramp starts at the top of the code range with no plate step: its slope 60 to
    # 90 ps after the start is the code range's slope; code 0's start (the bottom of the code
    # range) is where a ramp of that slope would start to take T(0) - T(255) less to the trip
    b0, b255 = bp
    s_code = b255["slope_start"]
    if not s_code > 0:
        raise spice.SimulationError("noise_dtc_tran: code 255's ramp does not fall")
    b255["v_start"] = b255["v_60ps"] + s_code * 60e-12
    b0["v_start"] = b255["v_start"] - s_code * (b255["t_ramp"] - b0["t_ramp"])
    return bp


def _noise_deck(c, netlist_path, v_points, vtrip_guess):
    """The DTC held in its ramp state; .noise of the ramp current at v_points and of the
    comparator at its trip."""
    vdd = c["vdd"]
    L = ["* dtc noise at the ramp's bias points",
         ".include %s" % c["header"],
         ".include %s" % netlist_path,
         ".include %s" % (ROOT / "benches" / "drivers.sp"),
         "vdd vdd 0 %g" % vdd, "vss vss 0 0",
         "vclks clks 0 %g" % vdd, "rclk clks clkd 1k", "xclkd vdd vss clkd clk src_inv",
         "vdivs divs 0 %g" % vdd, "rdiv divs divd 1k",
         "Ndivp div divd vdd vdd pmos_rvt l=20n nfin=2",
         "Ndivn div divd vss vss nmos_rvt l=20n nfin=2",
         # en (high) and the code (0) as the dtc bench and the loop drive them: the logic's
         # inverted levels into a one-stage logic output driver (lg_drv1)
         "vens ens 0 0", "xend vdd vss ens en lg_drv1"]
    for b in range(8):
        L += ["vc%d cs%d 0 %g" % (b, b, vdd), "xcd%d vdd vss cs%d c%d lg_drv1" % (b, b, b)]
    L += ["xbias vdd vss vdd ib_cp ib_dtc ib_vco bias",
          # the bias cell's core at its own operating point (benches/spice.py bias_levels)
          spice.bias_nodeset("xbias", vdd, spice.bias_levels(c, netlist_path)),
          "xlcp ib_cp vss ib_sink", "xlvco ib_vco vss ib_sink",
          "xdtc vdd vss div clk en c0 c1 c2 c3 c4 c5 c6 c7 ib_dtc out dtc",
          "xpfd vdd vss out pfd_in_load",
          # bench holds: the latch set (sb at vss: the ramp runs), the ramp node at a bias
          # voltage, and a probe that reads the current into the ramp node as a voltage
          "vsb xdtc.sb 0 0",
          # and the flop's dynamic node qb (it floats with clk low) at the level it has while a
          # ramp runs
          "vqb xdtc.qb 0 0",
          "vt tsrc 0 dc %g ac 1" % vtrip_guess,
          "vprobe tsrc xdtc.t dc 0",
          "hprobe pr 0 vprobe 1",
          ".control",
          "set wr_singlescale"]
    for k, v in enumerate(v_points):
        L += ["alter vt dc = %.6f" % v, "op", "let iramp%d = i(vprobe)" % k,
              "echo iramp%d = $&iramp%d" % (k, k),
              "noise v(pr) vt dec %d %g %g" % (PPD, FSTART, FSTOP),
              "wrdata noise_dtc_ramp%d.txt noise%d.onoise_spectrum" % (k, 2 * k + 1)]
    # the comparator: its trip by a dc sweep of the ramp node, then .noise at the trip
    L += ["dc vt %.4f %.4f 0.0005" % (vtrip_guess - 0.1, vtrip_guess + 0.1),
          "meas dc vm when v(xdtc.cmp)=%g fall=1" % (vdd / 2),
          "echo vm = $&vm",
          "alter vt dc = $&vm", "op",
          "let vcmp = v(xdtc.cmp)", "echo vcmp = $&vcmp",
          "noise v(xdtc.cmp) vt dec %d %g %g" % (PPD, FSTART, FSTOP),
          "wrdata noise_dtc_cmp.txt noise7.onoise_spectrum noise7.inoise_spectrum",
          ".endc", ".end", ""]
    return "\n".join(L)


def _spectrum(path, ncol):
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[0] < 20:
        raise spice.SimulationError("%s: too few noise points" % path)
    f = d[:, 0]
    # wrdata with wr_singlescale: the frequency, then one column a vector
    if d.shape[1] != 1 + ncol:
        raise spice.SimulationError("%s: %d columns, expected %d vectors"
                                    % (path, d.shape[1], ncol))
    cols = [d[:, 1 + j] for j in range(ncol)]
    for x in cols:
        if not np.all(np.isfinite(x)) or np.any(x <= 0):
            raise spice.SimulationError("%s: a noise spectrum that is not positive and finite"
                                        % path)
    return f, cols


def _band(f, s, lo, hi):
    """Integral of the spectrum s (per Hz) from lo to hi, trapezoids in log f."""
    m = (f >= lo * 0.999) & (f <= hi * 1.001)
    if m.sum() < 3:
        raise spice.SimulationError("too few noise points in %g..%g Hz" % (lo, hi))
    return float(np.trapezoid(s[m] * f[m], np.log(f[m])))


def dtc_noise(c, netlist_path, folder, parts=None):
    """Delay noise of one DTC edge: {"sigma_edge_s": white, per edge (s rms),
    "s_t_flicker_s2": the 1/f timing spectrum's coefficient (S_t(f) = value / f, s^2/Hz)}.
    An estimate from simulated sensitivities and device noise (see the module's text)."""
    folder = pathlib.Path(folder)
    bp = _meas_times(c, netlist_path, folder)
    b0, b255 = bp
    v_top, v_bot, v_trip = b255["v_start"], b0["v_start"], b0["v_trip"]
    if not v_top > v_bot > v_trip:
        raise spice.SimulationError("ramp bias points out of order: top %.3f bottom %.3f trip %.3f"
                                    % (v_top, v_bot, v_trip))
    log = spice.run(folder, "noise_dtc",
                    _noise_deck(c, netlist_path, [v_top, v_bot, v_trip], v_trip))
    iramp = []
    for k in range(3):
        m = re.search(r"^iramp%d = (\S+)" % k, log, re.M)
        if not m:
            raise spice.SimulationError("noise_dtc: ramp current %d not in the log" % k)
        iramp.append(abs(float(m.group(1))))
    spectra = []
    for k in range(3):
        f, (s,) = _spectrum(folder / ("noise_dtc_ramp%d.txt" % k), 1)
        spectra.append(s ** 2)                 # A^2/Hz (the probe reads 1 V per A)
    fc, (on, inn) = _spectrum(folder / "noise_dtc_cmp.txt", 2)
    m = re.search(r"^vm = (\S+)", log, re.M)
    if not m:
        raise spice.SimulationError("noise_dtc: comparator trip not found")
    vm = float(m.group(1))
    m = re.search(r"^vcmp = (\S+)", log, re.M)
    if not m or abs(float(m.group(1)) - c["vdd"] / 2) > 0.05:
        raise spice.SimulationError("noise_dtc: comparator not at its trip for its .noise (%s)"
                                    % (m.group(1) if m else "no level"))
    i_trip = iramp[2]
    if not all(i > 1e-6 for i in iramp):
        raise spice.SimulationError("noise_dtc: ramp currents %s: the ramp is not running" % iramp)
    wm = (f >= FWHITE[0]) & (f <= FWHITE[1])
    s_w = [float(np.median(s[wm])) for s in spectra]
    s_code = 0.5 * (s_w[0] + s_w[1])
    s_dead = 0.5 * (s_w[1] + s_w[2])
    t0, t255 = b0["t_ramp"], b255["t_ramp"]
    t_code_mean = 0.5 * (t255 - t0)            # mean over the codes of the time above the bottom
    var_ramp = (s_code * t_code_mean + s_dead * t0) / 2.0 / i_trip ** 2
    var_ramp0 = s_dead * t0 / 2.0 / i_trip ** 2
    var_ramp255 = (s_code * (t255 - t0) + s_dead * t0) / 2.0 / i_trip ** 2
    # comparator: output noise over the low-frequency gain, over the slope at the trip
    gain0 = float(on[0] / inn[0])
    var_vin = _band(fc, on ** 2, FSTART, FSTOP) / gain0 ** 2
    slope = b0["slope_trip"]
    var_cmp = var_vin / slope ** 2
    # low-frequency excess of the ramp current, mean of the three bias points, as timing
    s_lf = np.clip(np.mean(spectra, axis=0) - np.mean(s_w), 0, None)
    t2 = (t0 ** 2 + t0 * t255 + t255 ** 2) / 3.0     # mean of T^2 over the codes
    st_ramp = s_lf * t2 / i_trip ** 2
    inn_w = float(np.median(inn[(fc >= 1e8) & (fc <= 1e9)] ** 2))
    st_cmp = np.interp(f, fc, np.clip(inn ** 2 - inn_w, 0, None)) / slope ** 2
    lo, hi = FBAND
    fl = (_band(f, st_ramp, lo, hi) + _band(f, st_cmp, lo, hi)) / math.log(hi / lo)
    res = {"sigma_edge_s": math.sqrt(var_ramp + var_cmp), "s_t_flicker_s2": fl}
    if parts is not None:
        parts.update({
            "ramp_current_a": i_trip, "ramp_time_code0_s": t0, "ramp_time_code255_s": t255,
            "v_top": v_top, "v_bottom": v_bot, "v_trip": v_trip, "v_trip_dc": vm,
            "slope_v_per_s": slope, "s_white_a2_hz": s_w,
            "s_i_1k_a2_hz": [float(s[0]) for s in spectra],
            "s_i_at_corner_a2_hz": [float(np.interp(1e6, f, s)) for s in spectra],
            "sigma_ramp_s": math.sqrt(var_ramp), "sigma_ramp_code0_s": math.sqrt(var_ramp0),
            "sigma_ramp_code255_s": math.sqrt(var_ramp255),
            "sigma_cmp_s": math.sqrt(var_cmp), "cmp_gain": gain0,
            "cmp_vin_rms_v": math.sqrt(var_vin),
            "flicker_ramp_s2": _band(f, st_ramp, lo, hi) / math.log(hi / lo),
            "flicker_cmp_s2": _band(f, st_cmp, lo, hi) / math.log(hi / lo)})
    return res


def main():
    c = spice.corner()
    folder = c["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    parts = {}
    r = dtc_noise(c, c["netlist"], folder, parts)
    print("# an estimate from .noise at the ramp's bias points and a transient's ramp times"
          " (schematic, simulated sensitivities and device noise)")
    print("sigma_edge_ps = %.4f" % (r["sigma_edge_s"] * 1e12))
    print("s_t_flicker_ps2 = %.5f" % (r["s_t_flicker_s2"] * 1e24))
    for k, v in parts.items():
        print("# %s = %s" % (k, v))
    fl = r["s_t_flicker_s2"]
    print("flicker_rms_10k_100m_ps = %.4f" % (math.sqrt(fl * math.log(1e4)) * 1e12))


if __name__ == "__main__":
    main()
