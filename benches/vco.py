#!/usr/bin/env python3
"""vco bench: tuning curves of every band of the ring oscillator at one corner, on transistors.

Run by signoff (bench `vco` of signoff/rudi.toml) from the project root, with SIGNOFF_HEADER (models,
.temp, corner .params), SIGNOFF_NETLIST (cells vco, phase_buf, bias), SIGNOFF_DIR (run folder) and
SIGNOFF_VDD, SIGNOFF_CORNER set.

What is simulated (one ngspice transient per band code 0..15, up to 4 in parallel, one thread each):
  bias (en = 1) --ib_vco--> vco --p0..p7--> phase_buf --o0..o7--> lane_in x8, and o0 also clk_in_load
  (benches/lanes.sp). vco, phase_buf and bias each have their own supply source (for power). The band
  bits are full-swing DC sources; vctrl is a bench input stepped through VCTRL (a staircase: each
  level holds for SEG seconds; the frequency is taken over the last SEG - SETTLE of each level from
  the rising crossings of ck0 = o0 at vdd/2, averaged over all whole cycles in that window).
  The ring is started by .ic on its eight nodes (an operating point is solved with them held).
Then one more run at the lock point (band_lock, vctrl_lock held) measures the frequency there again
and the VCO's supply power.

Figures printed (name = number):
  f_min_ghz, f_max_ghz   lowest and highest frequency over all bands, vctrl in the usable range
                         VMIN..VMAX (0.15..0.55 V)
  band_overlap_pct       least overlap of adjacent bands as a share of the narrower band's tuning range
                         (each band's range taken over VMIN..VMAX)
  band_lock, vctrl_lock_v  the band whose vctrl for F_LOCK (3.59375 GHz) is nearest the middle of the
                         usable range, and that vctrl (linear interpolation between sweep points)
  kvco_ghz_per_v         the slope of that band's curve between the two sweep points around vctrl_lock
  f_lock_check_ghz       the frequency measured in the lock-point run (a check of the interpolation)
  power_vco_mw           VCO supply power in the lock-point run (vco cell only)
  power_buf_mw           phase_buf supply power in the same run (lane loads not included)
  ck_rise_ps, ck_fall_ps the slowest 20-80 % rising and falling edge of ck0 and ck1 (o0 carries
                         clk_in_load as well, o1 a lane alone) in the lock-point run
  spacing_nominal_deg    worst |step - 45 degrees| between the mean rising edges of ck(k) and ck(k+1)
                         in the lock-point run (no mismatch: the systematic part; ck0 also carries
                         clk_in_load)
  nonmonotonic_steps     count of sweep steps within VMIN..VMAX where a band's frequency does not rise
It writes $SIGNOFF_DIR/tuning.csv (corner, band, vctrl, f_ghz) with every sweep point.
It exits non-zero if any run fails (exit code, or "Timestep too small", "aborted", "Error" in its log)
or if any frequency can't be measured.

Time step: trap with a maximum step of TSTEP = 2 ps. At tt, band 7, vctrl = 0.35 V held for 8 ns, a
1 ps maximum step gave 3.54202 GHz and 2 ps gave 3.54129 GHz (0.02 % apart; docs/notes/vco-timestep.md).
Settling: the staircase gave 3.54120 GHz at the same point (band 7, 0.35 V, tt), within 0.003 % of the
held run, so SETTLE = 1 ns after each vctrl step is enough.
"""
import concurrent.futures
import csv
import os
import subprocess
import sys

import numpy as np

VCTRL = [round(0.10 + 0.05 * i, 3) for i in range(11)]   # 0.10 .. 0.60 V
VMIN, VMAX = 0.15, 0.55                                  # usable vctrl (charge-pump headroom)
F_LOCK = 3.59375e9                                       # lock target for the gain figure
TSTART = 3e-9        # first level held longer: start-up of the bias and the ring
SEG = 3.5e-9         # each vctrl level
SETTLE = 1e-9        # skipped after each vctrl step
TSTEP = "2p"
MIN_CYCLES = 3       # least whole cycles in a measurement window
WORKERS = 4
NBANDS = 16
BAD = ("Timestep too small", "timestep too small", "aborted", "Error", "ERROR", "singular matrix")
TRAPZ = getattr(np, "trapezoid", None) or np.trapz


def env(name):
    v = os.environ.get(name)
    if not v:
        sys.exit(f"vco bench: {name} is not set (run it through signoff sim)")
    return v


ROOT = os.getcwd()
DIR = env("SIGNOFF_DIR")
HEADER = os.path.abspath(env("SIGNOFF_HEADER"))
NETLIST = os.path.abspath(env("SIGNOFF_NETLIST"))
CORNER = env("SIGNOFF_CORNER")
VDD = float(env("SIGNOFF_VDD"))
LANES = os.path.join(ROOT, "benches", "lanes.sp")
PDK = env("PDK_ROOT")

PH = " ".join(f"p{k}" for k in range(8))
CK = " ".join(f"ck{k}" for k in range(8))


def write_spiceinit():
    with open(os.path.join(DIR, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        f.write(f"osdi {os.path.join(PDK, 'asap7/models/osdi/bsimcmg.osdi')}\n")


def level_start(i):
    """Time at which vctrl level i begins (level 0 begins at 0 and lasts TSTART + SEG)."""
    return 0.0 if i == 0 else TSTART + i * SEG


def window(i):
    """Measurement window of level i."""
    return TSTART + i * SEG + SETTLE, TSTART + (i + 1) * SEG


def deck(name, band, levels, tstop, allck=False):
    bits = [(band >> j) & 1 for j in range(4)]
    pwl = [f"0 {levels[0]}"]
    for i in range(1, len(levels)):
        t0 = level_start(i)
        pwl.append(f"{t0 - 2e-12:.6e} {levels[i - 1]} {t0:.6e} {levels[i]}")
    ic_hi = {0, 1, 6, 7}   # a wave already travelling round the ring: p0 p1 p6 p7 high
    ic = " ".join(f"v(p{k})={VDD if k in ic_hi else 0}" for k in range(8))
    lines = [
        f"vco bench {CORNER} band {band}",
        f".include {HEADER}",
        f".include {NETLIST}",
        f".include {LANES}",
        ".option method=trap",
        f"vsup_vco vdd_vco 0 {VDD}",
        f"vsup_buf vdd_buf 0 {VDD}",
        f"vsup_bias vdd_bias 0 {VDD}",
        f"vsup_lane vdd_lane 0 {VDD}",
        f"ven en 0 {VDD}",
        "* bias: ib_vco feeds the VCO; the other two outputs end in 0 V sources",
        "xbias vdd_bias 0 en ib_cp ib_dtc ib_vco bias",
        "vcp_sink ib_cp 0 0",
        "vdtc_sink ib_dtc 0 0",
        f"vctrl vctrl 0 pwl({' '.join(pwl)})",
    ]
    lines += [f"vb{j} b{j} 0 {VDD * bits[j]}" for j in range(4)]
    lines += [
        f"xvco vdd_vco 0 vctrl b0 b1 b2 b3 ib_vco {PH} vco",
        f"xbuf vdd_buf 0 {PH} {CK} phase_buf",
    ]
    lines += [f"xlane{k} vdd_lane 0 ck{k} lane_in" for k in range(8)]
    lines += [
        "xclk vdd_lane 0 ck0 clk_in_load",
        f".ic {ic}",
        ".control",
        f"tran {TSTEP} {tstop:.6e} 0 {TSTEP}",
        f"wrdata {name}.txt v(ck0) i(vsup_vco) i(vsup_buf) v(ck1)"
        + ("".join(f" v(ck{k})" for k in range(2, 8)) if allck else ""),
        ".endc",
        ".end",
    ]
    with open(os.path.join(DIR, name + ".sp"), "w") as f:
        f.write("\n".join(lines) + "\n")


def run(name):
    """Run one deck; return its error text, or '' when the run is clean."""
    log = os.path.join(DIR, name + ".log")
    with open(log, "w") as f:
        p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=DIR, stdout=f,
                           stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    bad = [ln for ln in text.splitlines() if any(k in ln for k in BAD)]
    if p.returncode != 0:
        return f"{name}: ngspice exit code {p.returncode}"
    if bad:
        return f"{name}: " + bad[0].strip()
    if not os.path.exists(os.path.join(DIR, name + ".txt")):
        return f"{name}: no waveform written"
    return ""


def load(name):
    d = np.loadtxt(os.path.join(DIR, name + ".txt"))
    # wrdata writes (time, value) pairs, one pair per vector
    return d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]


def rising(t, v, th):
    k = np.where((v[:-1] < th) & (v[1:] >= th))[0]
    return t[k] + (th - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def freq_in(tc, t0, t1):
    c = tc[(tc > t0) & (tc < t1)]
    if len(c) < MIN_CYCLES + 1:
        return None, c
    return (len(c) - 1) / (c[-1] - c[0]), c


def sweep_band(band):
    name = f"vco_b{band:02d}"
    tstop = TSTART + len(VCTRL) * SEG
    deck(name, band, VCTRL, tstop)
    err = run(name)
    if err:
        return band, None, err
    t, v, _, _, _ = load(name)
    tc = rising(t, v, VDD / 2)
    out = []
    for i, vc in enumerate(VCTRL):
        f, _ = freq_in(tc, *window(i))
        if f is None:
            return band, None, f"{name}: fewer than {MIN_CYCLES} cycles at vctrl = {vc} V"
        out.append(f)
    return band, out, ""


def lock_run(band, vc):
    name = "vco_lock"
    deck(name, band, [vc], TSTART + SEG, allck=True)
    err = run(name)
    if err:
        sys.exit("vco bench: " + err)
    t, v, ivco, ibuf, v1 = load(name)
    tc = rising(t, v, VDD / 2)
    f, c = freq_in(tc, *window(0))
    if f is None:
        sys.exit("vco bench: lock-point run did not oscillate")
    m = (t >= c[0]) & (t <= c[-1])
    span = c[-1] - c[0]
    p_vco = -VDD * TRAPZ(ivco[m], t[m]) / span
    p_buf = -VDD * TRAPZ(ibuf[m], t[m]) / span
    w0, w1 = window(0)
    rise, fall = [], []
    for wave in (v, v1):
        r, fl = slews(t, wave, w0, w1)
        if not r or not fl:
            sys.exit("vco bench: no whole edge of ck0/ck1 in the lock-point window")
        rise.append(max(r))
        fall.append(max(fl))
    # spacing of the rising edges of ck0..ck7 (no mismatch: the systematic part only)
    d = np.loadtxt(os.path.join(DIR, name + ".txt"))
    per = 1.0 / f
    mean_t = []
    for k in range(8):
        ck = d[:, 1] if k == 0 else d[:, 7] if k == 1 else d[:, 9 + 2 * (k - 2)]
        tk = rising(t, ck, VDD / 2)
        tk = tk[(tk > w0) & (tk < w1)]
        if len(tk) < MIN_CYCLES:
            sys.exit(f"vco bench: too few edges of ck{k} in the lock-point window")
        # phase of each edge against ck0's first edge, folded into one period
        ph = np.mod(tk - c[0], per) / per * 360.0
        ph = np.mod(ph - 45.0 * k + 180.0, 360.0) - 180.0 + 45.0 * k   # unwrap around k x 45
        mean_t.append(float(np.mean(ph)))
    steps = [(mean_t[(k + 1) % 8] - mean_t[k]) % 360.0 for k in range(8)]
    spacing = max(abs(x - 45.0) for x in steps)
    return f, p_vco, p_buf, max(rise), max(fall), spacing


def slews(t, v, t0, t1):
    """20-80 % rise and fall times (s) of every whole edge of v within [t0, t1]."""
    lo, hi = 0.2 * VDD, 0.8 * VDD
    m = (t >= t0) & (t <= t1)
    t, v = t[m], v[m]
    r_lo, r_hi = rising(t, v, lo), rising(t, v, hi)
    f_hi, f_lo = rising(t, -v, -hi), rising(t, -v, -lo)
    rise = [h - l for l in r_lo for h in r_hi[r_hi > l][:1]]
    fall = [l - h for h in f_hi for l in f_lo[f_lo > h][:1]]
    return rise, fall


def main():
    write_spiceinit()
    curves = {}
    errors = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        for band, f, err in ex.map(sweep_band, range(NBANDS)):
            if err:
                errors.append(err)
            else:
                curves[band] = np.array(f)
    if errors:
        for e in errors:
            print("vco bench: " + e, file=sys.stderr)
        sys.exit(1)

    with open(os.path.join(DIR, "tuning.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "band", "vctrl", "f_ghz"])
        for b in range(NBANDS):
            for vc, fr in zip(VCTRL, curves[b]):
                w.writerow([CORNER, b, f"{vc:.3f}", f"{fr / 1e9:.5f}"])

    vc = np.array(VCTRL)
    use = (vc >= VMIN - 1e-9) & (vc <= VMAX + 1e-9)
    lo = {b: curves[b][use].min() for b in range(NBANDS)}
    hi = {b: curves[b][use].max() for b in range(NBANDS)}
    f_min = min(lo.values())
    f_max = max(hi.values())
    overlaps = []
    for b in range(NBANDS - 1):
        ov = min(hi[b], hi[b + 1]) - max(lo[b], lo[b + 1])
        narrow = min(hi[b] - lo[b], hi[b + 1] - lo[b + 1])
        if narrow <= 0:
            sys.exit(f"vco bench: band {b} or {b + 1} does not tune")
        overlaps.append(100.0 * ov / narrow)
    nonmono = sum(int(np.sum(np.diff(curves[b][use]) <= 0)) for b in range(NBANDS))

    # lock band: F_LOCK inside the band's usable range, vctrl nearest the middle
    mid = 0.5 * (VMIN + VMAX)
    best = None
    for b in range(NBANDS):
        fu, vu = curves[b][use], vc[use]
        for i in range(len(fu) - 1):
            if fu[i] <= F_LOCK <= fu[i + 1] and fu[i + 1] > fu[i]:
                vl = vu[i] + (F_LOCK - fu[i]) * (vu[i + 1] - vu[i]) / (fu[i + 1] - fu[i])
                k = (fu[i + 1] - fu[i]) / (vu[i + 1] - vu[i])
                if best is None or abs(vl - mid) < abs(best[1] - mid):
                    best = (b, vl, k)
                break
    if best is None:
        sys.exit("vco bench: no band reaches 3.59375 GHz within the usable vctrl range")
    band_lock, vctrl_lock, kvco = best
    f_chk, p_vco, p_buf, t_rise, t_fall, spacing = lock_run(band_lock, round(vctrl_lock, 4))

    print(f"f_min_ghz = {f_min / 1e9:.4f}")
    print(f"f_max_ghz = {f_max / 1e9:.4f}")
    print(f"band_overlap_pct = {min(overlaps):.2f}")
    print(f"band_lock = {band_lock}")
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"f_lock_check_ghz = {f_chk / 1e9:.4f}")
    print(f"power_vco_mw = {p_vco * 1e3:.4f}")
    print(f"power_buf_mw = {p_buf * 1e3:.4f}")
    print(f"ck_rise_ps = {t_rise * 1e12:.2f}")
    print(f"ck_fall_ps = {t_fall * 1e12:.2f}")
    print(f"spacing_nominal_deg = {spacing:.3f}")
    print(f"nonmonotonic_steps = {nonmono}")


if __name__ == "__main__":
    main()
