"""Check the d_cosim demonstration run of rudi_accum (accum_cosim.sp).

Reads the ngspice log and the wrdata file of the run in the current folder, samples the n and code
outputs 1 ns after each rising clock edge, and compares them with a Python model of the
accumulator's pipeline (frac = 80, nint = 14, gain = 200, as the deck sets them). Prints the
table and `cosim_mismatches = <count>`; exits non-zero on any mismatch, a failed run or a
missing file.
"""
import sys
from pathlib import Path

import numpy as np

FRAC, NINT, GAIN = 80, 14, 200
VTH = 0.35            # half of the 0.7 V swing
T_RESET_OFF = 5.01e-9 # rst_n rises at 5.0 .. 5.02 ns in the deck
SAMPLE_AFTER = 1e-9   # outputs settle within 1 ps + 20 ps edges; sample well inside the period
BAD = ("error", "aborted", "timestep too small", "unable to open", "mismatched xspice")


def fail(msg):
    print(f"check failed: {msg}")
    sys.exit(1)


def reference(n_clocks):
    """(n, code) presented after each of n_clocks clocks since reset, independent of the RTL."""
    acc, out = 0, []
    for _ in range(n_clocks):
        code = min(255, (acc * GAIN + 128) // 256)
        total = acc + FRAC
        out.append((NINT + total // 256, code))
        acc = total % 256
    return out


def main():
    log = Path("accum_cosim.log")
    dat = Path("accum_cosim.dat")
    if not log.is_file() or not dat.is_file():
        fail("accum_cosim.log or accum_cosim.dat missing (did ngspice run?)")
    text = log.read_text(errors="replace").lower()
    for word in BAD:
        if word in text:
            fail(f"ngspice log contains '{word}'")
    d = np.loadtxt(dat)
    if d.ndim != 2 or d.shape[1] != 28 or len(d) < 100:
        fail(f"unexpected wrdata shape {d.shape}")
    t = d[:, 0]
    v = d[:, 1::2]
    clk = v[:, 0]
    up = np.nonzero((clk[:-1] < VTH) & (clk[1:] >= VTH))[0]
    edges = t[up] + (VTH - clk[up]) / (clk[up + 1] - clk[up]) * (t[up + 1] - t[up])
    edges = edges[(edges > T_RESET_OFF) & (edges + SAMPLE_AFTER < t[-1])]
    if len(edges) < 8:
        fail(f"only {len(edges)} clock edges after reset")
    bits = (v[:, 1:] > VTH).astype(int)
    weights = np.concatenate([2 ** np.arange(4, -1, -1), 2 ** np.arange(7, -1, -1)])
    ref = reference(len(edges))
    mismatches = 0
    print(" clock   t_edge/ns   n  code   ref_n ref_code")
    for k, te in enumerate(edges):
        i = np.searchsorted(t, te + SAMPLE_AFTER)
        b = bits[i]
        n = int(b[:5] @ weights[:5])
        code = int(b[5:] @ weights[5:])
        ok = (n, code) == ref[k]
        mismatches += not ok
        print(f"{k:6d} {te * 1e9:10.3f} {n:4d} {code:5d} {ref[k][0]:7d} {ref[k][1]:8d} {'' if ok else 'MISMATCH'}")
    print(f"cosim_clocks = {len(edges)}")
    print(f"cosim_mismatches = {mismatches}")
    sys.exit(1 if mismatches else 0)


if __name__ == "__main__":
    main()
