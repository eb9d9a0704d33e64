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
