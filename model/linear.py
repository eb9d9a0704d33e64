"""The charge-pump loop's linear (continuous-time) model: open-loop gain, phase margin and the
closed-loop -3 dB bandwidth, from the pump current, the filter, the VCO gain and N.

    G(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / (N s)               (phase in, phase out)
    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
    H(s) = N G(s) / (1 + G(s))                                   (reference to output phase)

This is the first-cut design view of the loop, not the edge-by-edge loop model that the
specification's model rows need (that is still to be built).
"""
import numpy as np


def filter_impedance(s, r1, c1, c2):
    ctot = c1 + c2
    return (1 + s * r1 * c1) / (s * ctot * (1 + s * r1 * c1 * c2 / ctot))


def open_loop(s, icp, kvco_hz_per_v, n, r1, c1, c2):
    """Open-loop gain G(s) of the phase loop (dimensionless)."""
    return icp / (2 * np.pi) * filter_impedance(s, r1, c1, c2) * 2 * np.pi * kvco_hz_per_v / (n * s)


def loop_figures(icp, kvco_hz_per_v, n, r1, c1, c2):
    """Crossover (Hz), phase margin (degrees) and closed-loop -3 dB bandwidth (Hz)."""
    for name, v in (("icp", icp), ("kvco", kvco_hz_per_v), ("n", n), ("r1", r1), ("c1", c1),
                    ("c2", c2)):
        if not (np.isfinite(v) and v > 0):
            raise ValueError("%s must be positive and finite, not %r" % (name, v))
    f = np.logspace(3, 10, 70001)
    s = 2j * np.pi * f
    g = open_loop(s, icp, kvco_hz_per_v, n, r1, c1, c2)
    mag = np.abs(g)
    below = np.where(mag < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no crossover between 1 kHz and 10 GHz")
    i = below[0]
    fc = f[i]
    pm = 180.0 + np.degrees(np.angle(g[i]))
    h = np.abs(g / (1 + g))
    above = np.where(h >= 1 / np.sqrt(2))[0]
    bw = f[above[-1]]
    return {"crossover_hz": float(fc), "phase_margin_deg": float(pm), "bandwidth_hz": float(bw)}


# ---------------------------------------------------------------------------------------------
# The design view from a parameter file (model/params/CORNER.json): one band, one output frequency
# ---------------------------------------------------------------------------------------------

SAMPLED_TERMS = 32          # aliases k = -32 .. 32 in the sampled loop gain


def _curve(params, band):
    """The measured tuning curve of `band` as the loop model interpolates it (monotone cubic)."""
    from scipy.interpolate import PchipInterpolator
    v = np.asarray(params["vco"]["vctrl_v"], dtype=float)
    f = np.asarray(params["vco"]["f_hz"][band], dtype=float)
    if not (0 <= band < len(params["vco"]["f_hz"])):
        raise ValueError("no band %r" % band)
    return PchipInterpolator(v, f), v


def vctrl_for(params, band, f_out, v_range=None):
    """The vctrl (V) at which `band`'s measured curve gives f_out, within v_range (default the
    measured range); raises ValueError when the band does not reach f_out there."""
    pc, v = _curve(params, band)
    lo, hi = (float(v[0]), float(v[-1])) if v_range is None else map(float, v_range)
    grid = np.linspace(lo, hi, 801)
    fg = pc(grid)
    if np.any(np.diff(fg) <= 0):
        raise ValueError("band %d: the curve does not rise over %.3f..%.3f V" % (band, lo, hi))
    if not fg[0] <= f_out <= fg[-1]:
        raise ValueError("band %d does not give %.4f GHz within %.3f..%.3f V" % (
            band, f_out / 1e9, lo, hi))
    x = float(np.interp(f_out, fg, grid))
    for _ in range(4):                               # Newton on the cubic itself
        x -= (float(pc(x)) - f_out) / float(pc.derivative()(x))
    return min(max(x, lo), hi)


def kvco_at(params, band, vctrl):
    """The measured curve's slope (Hz/V) at vctrl."""
    pc, _ = _curve(params, band)
    return float(pc.derivative()(vctrl))


def icp_at(params, code, vctrl):
    """The pump current (A) of `code` at vctrl: the mean of the measured up and down currents
    (linear interpolation in vctrl, as the loop model takes them)."""
    v = np.asarray(params["cp"]["vctrl_v"], dtype=float)
    up = float(np.interp(vctrl, v, params["cp"]["i_up_a"][code]))
    dn = float(np.interp(vctrl, v, params["cp"]["i_dn_a"][code]))
    return 0.5 * (up + dn)


def sampled_open_loop(f, fref, icp, kvco_hz_per_v, n, r1, c1, c2, td=0.0, terms=SAMPLED_TERMS):
    """The loop gain of the sampled loop,
        L(e^(j 2 pi f / fref)) = sum_k G(s_k) exp(-s_k td),  s_k = j 2 pi (f + k fref).

    The PFD sees the phase error once a reference edge and the pump gives a charge Icp Tref
    phi_e / (2 pi) then (a pulse far shorter than the period): an impulse-sampled loop, whose gain
    is the impulse-invariant sum of the continuous gain's aliases (k = -terms .. terms). td is the
    loop's delay from the VCO's phase to the feedback edge that the PFD compares: the divider's
    terminal count is retimed on the next VCO edge and the DTC adds its delay, so the feedback
    edge reports the VCO's phase of td = Tvco + DTC delay earlier."""
    f = np.asarray(f, dtype=float)
    k = np.arange(-terms, terms + 1)[:, None]
    s = 2j * np.pi * (f[None, :] + k * fref)
    return (open_loop(s, icp, kvco_hz_per_v, n, r1, c1, c2) * np.exp(-s * td)).sum(axis=0)


def _figures_from_gain(f, g):
    mag = np.abs(g)
    below = np.nonzero(mag < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no crossover in %.3g .. %.3g Hz" % (f[0], f[-1]))
    i = below[0]
    # interpolate |G| = 1 and the phase there in log f
    x0, x1 = np.log(f[i - 1]), np.log(f[i])
    y0, y1 = np.log(mag[i - 1]), np.log(mag[i])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    fc = float(np.exp(x))
    ph = np.unwrap(np.angle(g))
    pm = 180.0 + float(np.degrees(np.interp(x, [x0, x1], [ph[i - 1], ph[i]])))
    h = np.abs(g / (1 + g))
    above = np.nonzero(h >= 1 / np.sqrt(2))[0]
    j = above[-1]
    if j + 1 >= f.size:
        raise ValueError("closed loop above -3 dB at the grid's end")
    xa, xb = np.log(f[j]), np.log(f[j + 1])
    ya, yb = h[j], h[j + 1]
    bw = float(np.exp(xa + (1 / np.sqrt(2) - ya) * (xb - xa) / (yb - ya)))
    return {"crossover_hz": fc, "phase_margin_deg": pm, "bandwidth_hz": bw,
            "peaking_db": float(20 * np.log10(h.max()))}


def design_point(params, band, f_out, icp_code, r1=None, c1=None, c2=None):
    """The loop's linear figures at one band and output frequency, from a parameter file.

    N = f_out / fref; vctrl from the band's measured curve (vctrl_for); Kvco its slope there;
    Icp the pump code's current at that vctrl; the filter from params["lpf"] (corner-scaled).
    Gives both the continuous view and the sampled loop with its delay (sampled_open_loop, td =
    one VCO period plus the DTC's mean delay: the code-0 delay plus half a VCO period); the
    figures of the specification's rows are the sampled ones. At fref / bandwidth ~ 50 the
    sampling alone moves the margin by about 0.1 degree; the delay of about 1.3 ns costs about
    1.5 degrees at a 3 MHz crossover: both are computed here rather than assumed away."""
    fref = float(params["fref_hz"])
    lp = params["lpf"]
    r1 = float(lp["r1_ohm"]) if r1 is None else r1
    c1 = float(lp["c1_f"]) if c1 is None else c1
    c2 = float(lp["c2_f"]) if c2 is None else c2
    n = f_out / fref
    v = vctrl_for(params, band, f_out)
    kv = kvco_at(params, band, v)
    icp = icp_at(params, icp_code, v)
    if not kv > 0:
        raise ValueError("band %d: Kvco %g at %.3f V" % (band, kv, v))
    td = loop_delay(params, f_out)
    f = np.logspace(4, np.log10(fref / 2), 1500)
    cont = _figures_from_gain(f, open_loop(2j * np.pi * f, icp, kv, n, r1, c1, c2))
    samp = _figures_from_gain(f, sampled_open_loop(f, fref, icp, kv, n, r1, c1, c2, td))
    return {"band": band, "f_out_hz": f_out, "n": n, "icp_code": icp_code, "vctrl_v": v,
            "kvco_hz_per_v": kv, "icp_a": icp, "td_s": td, "continuous": cont, "sampled": samp,
            **samp}


def loop_delay(params, f_out):
    """td (s): one VCO period (the retiming edge) plus the DTC's mean delay in fractional mode
    (the code-0 delay plus half a VCO period: the codes span one VCO period)."""
    return 1.0 / f_out + float(params["dtc"]["delay_s"][0]) + 0.5 / f_out


def loop_gain(params, band, f_out, icp_code, f):
    """The sampled loop gain L at offsets f (Hz) for one band and output frequency."""
    d = design_point(params, band, f_out, icp_code)
    lp = params["lpf"]
    return sampled_open_loop(f, float(params["fref_hz"]), d["icp_a"], d["kvco_hz_per_v"],
                             d["n"], float(lp["r1_ohm"]), float(lp["c1_f"]), float(lp["c2_f"]),
                             d["td_s"]), d
