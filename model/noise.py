"""The loop's random jitter: an estimate from .noise and the oscillator's impulse sensitivity
function (ISF), through the loop model (model, not a transistor transient: ngspice's devices are
silent in transient, so no noiseless run's jitter is ever random jitter).

The sources, each as the corner's parameter file gives it (params["noise"], from the block
benches' .noise runs and the VCO's ISF):
  ref  reference edge timing at the PFD input, S_t = white + flicker / f        (s^2/Hz)
  dtc  DTC edge timing, white 2 sigma_edge^2 / fref (one edge a period) + flicker / f
  cp   pump output current while on, S_i = (white + flicker / f) on_fraction   (A^2/Hz)
  vco  free-running output phase, S_phi = white / f^2 + flicker / f^3 at f_osc, scaled by
       (f_out / f_osc)^2                                                          (rad^2/Hz)
To the output phase (rad^2/Hz), with L the sampled loop gain (model/linear.py) and
T = L / (1 + L):
  ref, dtc: (2 pi f_out)^2 S_t |T|^2               (a timing error at the PFD moves the output
                                                    by the same time inside the bandwidth)
  cp:       (2 pi f_out)^2 S_i / (Icp fref)^2 |T|^2 (a charge i Tref is an edge error
                                                    of i / (Icp fref))
  vco:      S_phi |1 / (1 + L)|^2                   (high-pass)
Summed and integrated from 10 kHz to 100 MHz (model/spectrum.py) to rms jitter, total and per
source. time_domain_jitter() cross-checks it with the loop model's own seeded noise (same
sources, same sizes) and the output edges it gives.
"""
import math

import numpy as np

from model import linear, spectrum

LABEL = ("random jitter: an estimate from .noise and the oscillator's impulse sensitivity "
         "function, through the loop model (model)")
SOURCES = ("ref", "dtc", "cp", "vco")
F_LO, F_HI = 1e4, 1e8


def source_psds(params, band, f_out, icp_code, f):
    """Output phase PSD (rad^2/Hz, one-sided) of each source at offsets f, and the total.
    Raises loop.ParamsError on a missing or garbled parameter file."""
    from model import loop
    loop.check_params(params)
    f = np.asarray(f, dtype=float)
    nz = params["noise"]
    fref = float(params["fref_hz"])
    g, d = linear.loop_gain(params, band, f_out, icp_code, f)
    t = np.abs(g / (1 + g)) ** 2
    e = np.abs(1 / (1 + g)) ** 2
    w2 = (2 * math.pi * f_out) ** 2
    s_ref = float(nz["ref"]["s_t_white_s2_hz"]) + float(nz["ref"]["s_t_flicker_s2"]) / f
    s_dtc = (2 * float(nz["dtc"]["sigma_edge_s"]) ** 2 / fref
             + float(nz["dtc"]["s_t_flicker_s2"]) / f)
    on = float(nz["cp"]["on_fraction"])
    s_i = (float(nz["cp"]["s_i_white_a2_hz"]) + float(nz["cp"]["s_i_flicker_a2"]) / f) * on
    scale = (f_out / float(nz["vco"]["f_osc_hz"])) ** 2
    s_vco = (float(nz["vco"]["s_phi_white"]) / f ** 2
             + float(nz["vco"]["s_phi_flicker"]) / f ** 3) * scale
    out = {
        "ref": w2 * s_ref * t,
        "dtc": w2 * s_dtc * t,
        "cp": w2 * s_i / (d["icp_a"] * fref) ** 2 * t,
        "vco": s_vco * e,
    }
    out["total"] = sum(out[k] for k in SOURCES)
    return out, d


def jitter_estimate(params, band, f_out, icp_code, f_lo=F_LO, f_hi=F_HI, points=2000):
    """rms jitter (ps) from f_lo to f_hi, total and per source, at one band and f_out."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), points)
    psd, d = source_psds(params, band, f_out, icp_code, f)
    res = {k: spectrum.integrated_jitter_from_psd(f, psd[k], f_out, f_lo, f_hi) * 1e12
           for k in SOURCES + ("total",)}
    return {"jitter_ps": res["total"], "by_source_ps": {k: res[k] for k in SOURCES},
            "band": band, "f_out_hz": f_out, "icp_code": icp_code, "design": d,
            "band_hz": (f_lo, f_hi), "label": LABEL}


def time_domain_jitter(params, band, nint, frac, gain, icp_code, cycles=2 ** 15, settle=2000,
                       seed=1, f_lo=3e4, f_hi=F_HI, sources=None):
    """The loop model run with its seeded noise at a fixed N.f (model/loop.py run_fixed, the
    accumulator of rudi_accum with the given gain word), from the lock vctrl; the output edges
    at every terminal count after `settle` reference cycles give the integrated jitter over
    [f_lo, f_hi] (model/spectrum.py; f_lo is set by the record: cycles / fref must exceed
    2 / f_lo). Returns (jitter_ps, info). The edges also carry the DTC's quantisation and INL
    pattern, which the PSD estimate leaves out."""
    from model import loop
    fref = float(params["fref_hz"])
    f_out = (nint + frac / 256.0) * fref
    v0 = linear.vctrl_for(params, band, f_out)
    plant = loop.run_fixed(params, band, nint, frac, gain, icp_code, v0, cycles + settle,
                           seed=seed, noise=True if sources is None else sources)
    t = np.array(plant.rec["tc"])
    c = np.array(plant.rec["tc_phi"])
    keep = t > settle / fref
    j, info = spectrum.integrated_jitter_from_edges(t[keep], c[keep], f_lo, f_hi)
    return j * 1e12, info
