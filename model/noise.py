"""The loop's random jitter: an estimate from .noise and the oscillator's impulse sensitivity
function (ISF), through the loop model (model, not a transistor transient: ngspice's devices are
silent in transient, so no noiseless run's jitter is ever random jitter).

The device noise is BSIM-CMG's built-in default: the kit's model card
($PDK_ROOT/asap7/models/ngspice/*.pm, checked) sets none of the model's noise parameters
(no noimod, ef, noia, noib, noic, em, af, kf), so every .noise run of the block benches takes
the model's defaults for them. The estimate's sensitivity to that is printed beside the row
(rows.jitter_rows scaled: every white part of the device sources x2, every flicker part x4; R1's
thermal noise is a resistor's and is not scaled). The VCO's flicker term holds the bias path's
noise through rib/cibf (benches/noise_vco.py, item 4 of its text), which is mostly white noise
of rib and the bias cell under that low-pass, so x4 on it overstates a flicker error there.

The sources, each as the corner's parameter file gives it (params["noise"], from the block
benches' .noise runs and the VCO's ISF), and the loop filter's resistor:
  ref  reference edge timing at the PFD input, S_t = white + flicker / f        (s^2/Hz)
  dtc  DTC edge timing, white 2 sigma_edge^2 / fref (one edge a period) + flicker / f
  cp   pump output current while on, S_i = (white + flicker / f + peak B(f)) on_fraction
       (A^2/Hz), B(f) = 1 / (1 + Q^2 (f / f0 - f0 / f)^2) the balance loop's band-pass peak
       (benches/noise_cp.py: centre f0 = f_peak_hz, quality factor Q = q_peak, peak density
       s_i_peak_a2_hz; cp_peak_psd). A file without the three peak keys (written before the
       self-balanced pump, whose pump had no balance loop) is read as a pump without the peak
       term; a file with some of them and not all is refused (model/loop.py check_params).
       The peak is the balance loop's shaping of its devices' noise, hundreds of MHz above the
       pump's flicker corner (about 18 kHz), so mostly of their white noise: it counts as a
       white part in the sensitivity below. Like the white and flicker terms it takes the
       pump's continuous spectrum times the on-fraction, an upper estimate: gating the noise by
       pulses of width w at fref gives sum_k |c_k|^2 S(f - k fref) with |c_k|^2 about
       on_fraction^2 for k < 1 / (w fref), which is on_fraction S for a white S but about
       on_fraction^2 times S and its aliases for the slow flicker and the narrow peak (fref - f0
       lands at 61 to 103 MHz for tt's codes, where the peak's own skirt is 0.3 to 0.9 of its top).
  vco  free-running output phase, S_phi = white / f^2 + flicker / f^3 at f_osc, scaled by
       (f_out / f_osc)^2                                                          (rad^2/Hz)
       The bench measures it at several control voltages of its lock band
       (params["noise"]["vco_points"]); each (band, f_out) takes the point whose vctrl lies
       nearest the vctrl at which that band gives f_out (vco_point), so that the ends of the
       vctrl range take the figures measured there. A file without vco_points has one point,
       params["noise"]["vco"].
  lpf  R1's thermal noise, a voltage e_n in series with R1 of one-sided PSD
       S_e = 4 k T R1 (V^2/Hz), T the corner's temperature (params["temp_c"] + 273.15 K), R1
       the corner's (params["lpf"]["r1_ohm"], with rscale). The capacitors and the ideal
       filter add no noise of their own.
To the output phase (rad^2/Hz), with L the sampled loop gain (model/linear.py) and
T = L / (1 + L):
  ref, dtc: (2 pi f_out)^2 S_t |T|^2               (a timing error at the PFD moves the output
                                                    by the same time inside the bandwidth)
  cp:       (2 pi f_out)^2 S_i / (Icp fref)^2 |T|^2 (a charge i Tref is an edge error
                                                    of i / (Icp fref))
  vco:      S_phi |1 / (1 + L)|^2                   (high-pass)
  lpf:      S_e |H_R|^2 (Kvco / f)^2 |1 / (1 + L)|^2 (high-pass, derived below)

The lpf transfer (circuits/lpf.sp: R1 from vctrl to vc1, C1 from vc1 to ground, C2 from vctrl to
ground; the pump is a current source into vctrl and the VCO's input a gate, so neither loads the
node). With the pump's current held, e_n divides over R1, C1 and C2 in series, and vctrl is the
part across C2:
    vctrl = e_n Z_C2 / (R1 + Z_C1 + Z_C2) = e_n H_R(s),
    H_R(s) = (1 / (s C2)) / (R1 + 1 / (s C1) + 1 / (s C2)) = (C1 / Ct) / (1 + s tau_p),
    Ct = C1 + C2, tau_p = R1 C1 C2 / Ct          (the filter's pole, 21.6 MHz at tt).
The VCO turns vctrl into output phase, phi = 2 pi Kvco vctrl / s (Kvco in Hz/V), so e_n acts as
an output phase disturbance phi_d = 2 pi Kvco H_R(s) e_n / s, entering where the VCO's own phase
noise enters. The loop feeds the output phase back through the divider, PFD, pump and filter:
phi = phi_d - G phi, G the open-loop gain of model/linear.py, so phi = phi_d / (1 + G), and in
the sampled loop phi_d / (1 + L). With s = j 2 pi f, |2 pi Kvco / s|^2 = (Kvco / f)^2:
    S_phi,lpf(f) = 4 k T R1 (C1 / Ct)^2 / (1 + (2 pi f tau_p)^2) (Kvco / f)^2 / |1 + L|^2.
Limits: outside the bandwidth (|L| << 1) it is white FM, 4 k T R1 (C1 / Ct)^2 Kvco^2 / f^2,
falling as 1 / f^4 above the pole; deep inside it (f well below the zero 1 / (2 pi R1 C1),
where Z = 1 / (s Ct) and G = Icp Kvco / (N Ct s^2)) phi = 2 pi N C1 s e_n / Icp, so
    S_phi,lpf = (2 pi N C1 2 pi f / Icp)^2 4 k T R1,   rising as f^2
(tests/test_noise.py holds both limits). Kvco is the band's measured slope at the vctrl of
f_out, Icp the pump code's current there (linear.design_point).

Summed and integrated from 10 kHz to 100 MHz (model/spectrum.py) to rms jitter, total and per
source. Not in the estimate (no .noise run of the model bench gives them, and none was built
for them): the phase buffers' noise (outside the loop: their own jitter on the output edges,
added in quadrature to the row's figure), and the edge noise of the PFD's flops and reset and of
the divider with its retiming flop (inside the loop, where each would add to the reference's
timing noise under |T|^2); LABEL names them. (The pump's .noise run has its own bias cell in
it, benches/noise_cp.py; the reference receiver is the ref source.)

time_domain_jitter() cross-checks the estimate with the loop model's own seeded noise (the same
five sources and sizes: R1's noise as a seeded voltage in series with R1, held over each
reference period, model/loop.py) and the output edges it gives. The loop model's seeded pump
noise holds the white and flicker terms only (model/loop.py NoiseStream), not the balance
loop's peak: the estimate's cp_terms_ps["peak"] is what the cross-check leaves out.
"""
import math

import numpy as np

from model import linear, spectrum

K_BOLTZMANN = 1.380649e-23          # J/K
LABEL = ("random jitter: an estimate from .noise and the oscillator's impulse sensitivity "
         "function, through the loop model (model); device noise from BSIM-CMG's built-in "
         "defaults (the kit's model card sets no noise parameter); sources ref, dtc, cp, vco "
         "(measured at the ends and middle of the lock band's vctrl range) and R1's thermal "
         "noise; left out: the phase buffers, the PFD's flops and reset, the divider and its "
         "retiming flop")
SOURCES = ("ref", "dtc", "cp", "vco", "lpf")
CP_TERMS = ("white", "flicker", "peak")         # the pump's terms (cp_terms_ps)
CP_PEAK_KEYS = ("s_i_peak_a2_hz", "f_peak_hz", "q_peak")
DEVICE_SOURCES = ("ref", "dtc", "cp", "vco")     # from BSIM-CMG's noise (the sensitivity's)
F_LO, F_HI = 1e4, 1e8


def cp_peak_psd(cp, f):
    """The pump's balance-loop peak (A^2/Hz, one-sided, while on) at offsets f from the
    parameter file's noise.cp: s_i_peak_a2_hz / (1 + q_peak^2 (f / f_peak_hz - f_peak_hz / f)^2),
    a second-order band-pass's power response; zero for a file without the peak keys (all three
    or none: model/loop.py check_params)."""
    f = np.asarray(f, dtype=float)
    if not any(k in cp for k in CP_PEAK_KEYS):
        return np.zeros_like(f)
    p, f0, q = (float(cp[k]) for k in CP_PEAK_KEYS)
    return p / (1.0 + q ** 2 * (f / f0 - f0 / f) ** 2)


def lpf_voltage_psd(params):
    """4 k T R1 (V^2/Hz, one-sided): R1's thermal noise at the corner's temperature and R1."""
    from model import loop
    try:
        t_k = loop._num(params["temp_c"], "temp_c") + 273.15
        r1 = loop._num(params["lpf"]["r1_ohm"], "lpf.r1_ohm", positive=True)
    except (KeyError, TypeError) as e:
        raise loop.ParamsError("R1's noise: missing or garbled figure %s" % e)
    if not t_k > 0:
        raise loop.ParamsError("temp_c %r below absolute zero" % params["temp_c"])
    return 4.0 * K_BOLTZMANN * t_k * r1


def lpf_to_vctrl(params, f):
    """|H_R|^2 at offsets f: the part of a voltage in series with R1 that reaches vctrl with the
    pump's current held, (C1 / Ct)^2 / (1 + (2 pi f tau_p)^2)."""
    lp = params["lpf"]
    r1, c1, c2 = float(lp["r1_ohm"]), float(lp["c1_f"]), float(lp["c2_f"])
    ct = c1 + c2
    tau = r1 * c1 * c2 / ct
    f = np.asarray(f, dtype=float)
    return (c1 / ct) ** 2 / (1.0 + (2 * math.pi * f * tau) ** 2)


def vco_point(params, band, f_out):
    """The VCO's noise figures that (band, f_out) takes: of params["noise"]["vco_points"] (the
    bench's measurements at several control voltages of its lock band), the one whose vctrl_v
    lies nearest the vctrl at which `band` gives f_out (linear.vctrl_for); on a tie, the noisier
    (the larger S_phi at 1 MHz, scaled to f_out). Without vco_points: params["noise"]["vco"].
    Returns the point's dict (f_osc_hz, s_phi_white, s_phi_flicker and, from the bench,
    band and vctrl_v)."""
    nz = params["noise"]
    pts = nz.get("vco_points")
    if not pts:
        return nz["vco"]
    v = linear.vctrl_for(params, band, f_out)

    def key(q):
        s1 = (float(q["s_phi_white"]) / 1e12 + float(q["s_phi_flicker"]) / 1e18) * (
            f_out / float(q["f_osc_hz"])) ** 2
        return (round(abs(float(q["vctrl_v"]) - v), 9), -s1)
    return min(pts, key=key)


def source_psds(params, band, f_out, icp_code, f, white=1.0, flicker=1.0):
    """Output phase PSD (rad^2/Hz, one-sided) of each source at offsets f, and the total.
    white, flicker: factors on the white and flicker parts of the device sources (ref, dtc, cp,
    vco: the sensitivity to BSIM-CMG's default noise parameters); R1's thermal noise is not
    scaled (it is a resistor's 4 k T R, not a model's default). Beside the sources and "total",
    "white" and "flicker" (the device sources' white and flicker parts, each summed over them,
    with the factors) and "fixed" (R1's), so that total = white + flicker + fixed; and
    "cp_white", "cp_flicker", "cp_peak", the pump's three terms (with the factors: the peak
    with the white one), which add up to "cp".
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
    on = float(nz["cp"]["on_fraction"])
    vp = vco_point(params, band, f_out)
    scale = (f_out / float(vp["f_osc_hz"])) ** 2
    to_out_cp = w2 / (d["icp_a"] * fref) ** 2 * on * t
    cp_terms = {"white": float(nz["cp"]["s_i_white_a2_hz"]) * to_out_cp,
                "flicker": float(nz["cp"]["s_i_flicker_a2"]) / f * to_out_cp,
                "peak": cp_peak_psd(nz["cp"], f) * to_out_cp}
    # (white part, flicker part) of each device source at the output
    parts = {
        "ref": (w2 * float(nz["ref"]["s_t_white_s2_hz"]) * t,
                w2 * float(nz["ref"]["s_t_flicker_s2"]) / f * t),
        "dtc": (w2 * 2 * float(nz["dtc"]["sigma_edge_s"]) ** 2 / fref * t,
                w2 * float(nz["dtc"]["s_t_flicker_s2"]) / f * t),
        "cp": (cp_terms["white"] + cp_terms["peak"], cp_terms["flicker"]),
        "vco": (float(vp["s_phi_white"]) / f ** 2 * scale * e,
                float(vp["s_phi_flicker"]) / f ** 3 * scale * e),
    }
    out = {k: white * wp + flicker * fp for k, (wp, fp) in parts.items()}
    s_lpf = lpf_voltage_psd(params) * lpf_to_vctrl(params, f) * (d["kvco_hz_per_v"] / f) ** 2
    out["lpf"] = s_lpf * e
    out["total"] = sum(out[k] for k in SOURCES)
    out["white"] = white * sum(wp for wp, _ in parts.values())
    out["flicker"] = flicker * sum(fp for _, fp in parts.values())
    out["fixed"] = out["lpf"]
    for k, v in cp_terms.items():       # the pump's three terms (white x, flicker x factors)
        out["cp_" + k] = (flicker if k == "flicker" else white) * v
    d = dict(d, vco_point=vp)
    return out, d


def jitter_estimate(params, band, f_out, icp_code, f_lo=F_LO, f_hi=F_HI, points=2000,
                    white=1.0, flicker=1.0, scaled=()):
    """rms jitter (ps) from f_lo to f_hi, total and per source, at one band and f_out (white,
    flicker: see source_psds); cp_terms_ps: the pump's share by its terms (white, flicker,
    peak; their squares add up to by_source_ps["cp"] squared). scaled: (white factor, flicker
    factor) pairs, each giving the total with the device sources' white and flicker parts so
    scaled in "scaled_ps" (on top of white and flicker; R1's noise unscaled)."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), points)
    psd, d = source_psds(params, band, f_out, icp_code, f, white=white, flicker=flicker)

    def ps(s):
        return spectrum.integrated_jitter_from_psd(f, s, f_out, f_lo, f_hi) * 1e12
    res = {k: ps(psd[k]) for k in SOURCES + ("total",)}
    sc = {(float(a), float(b)): ps(a * psd["white"] + b * psd["flicker"] + psd["fixed"])
          for a, b in scaled}
    return {"jitter_ps": res["total"], "by_source_ps": {k: res[k] for k in SOURCES},
            "cp_terms_ps": {k: ps(psd["cp_" + k]) for k in CP_TERMS},
            "scaled_ps": sc, "band": band, "f_out_hz": f_out, "icp_code": icp_code,
            "design": d, "vco_point": d["vco_point"], "band_hz": (f_lo, f_hi), "label": LABEL}


def time_domain_jitter(params, band, nint, frac, gain, icp_code, cycles=2 ** 15, settle=2000,
                       seed=1, f_lo=3e4, f_hi=F_HI, sources=None):
    """The loop model run with its seeded noise at a fixed N.f (model/loop.py run_fixed, the
    accumulator of rudi_accum with the given gain word), from the lock vctrl; the output edges
    at every terminal count after `settle` reference cycles give the integrated jitter over
    [f_lo, f_hi] (model/spectrum.py; f_lo is set by the record: cycles / fref must exceed
    2 / f_lo). Returns (jitter_ps, info). The plant's VCO noise is the point that the estimate
    takes at this band and output frequency (vco_point), and R1's noise is in it (loop.py, a
    voltage held over each reference period: its PSD is 4 k T R1 below fref / 2 and falls as
    the hold's sinc^2 near it, where the filter's pole and Kvco / f have made it small). The
    edges also carry the DTC's quantisation and INL pattern, which the PSD estimate leaves out."""
    from model import loop
    fref = float(params["fref_hz"])
    f_out = (nint + frac / 256.0) * fref
    v0 = linear.vctrl_for(params, band, f_out)
    p = dict(params, noise=dict(params["noise"], vco=dict(vco_point(params, band, f_out))))
    plant = loop.run_fixed(p, band, nint, frac, gain, icp_code, v0, cycles + settle,
                           seed=seed, noise=True if sources is None else sources)
    t = np.array(plant.rec["tc"])
    c = np.array(plant.rec["tc_phi"])
    keep = t > settle / fref
    j, info = spectrum.integrated_jitter_from_edges(t[keep], c[keep], f_lo, f_hi)
    return j * 1e12, info
