#!/usr/bin/env python3
"""vco bench: tuning curves of every band of the ring oscillator at one corner, on transistors.

Run by signoff (bench `vco` of signoff/rudi.toml) from the project root, with SIGNOFF_HEADER (models,
.temp, corner .params), SIGNOFF_NETLIST (cells vco, phase_buf, bias), SIGNOFF_DIR (run folder) and
the other SIGNOFF_* figures set (benches/spice.py corner()). Every ngspice run goes through
benches/spice.py run().

What is simulated (every deck):
  bias (en = 1) --ib_vco--> vco --p0..p7--> phase_buf --o0..o7--> lane_in x8, and its clock chain's
  od --> clk_in_load
  (benches/lanes.sp). Each band bit comes from a logic level through lg_drv_band (benches/drivers.sp,
  two inverters of kit transistors) and a 0 V ammeter into the VCO's band port. vco, phase_buf, bias,
  the band drivers and the lanes each have their own supply source (for power). vctrl is a bench
  input (the loop filter's node).

Runs:
  1. Tuning sweep (tuning_curves): one transient a band, 16 bands, up to 4 at once. vctrl is a
     staircase through VCTRL, each level held SEG (the first T_FIRST longer); the frequency of a
     level is taken from the rising crossings of ck0 = o0 and of ck4 at vdd/2 within the last
     SEG - SETTLE of the level, over all whole cycles there (freq_in). The ring starts from .ic
     on its eight nodes (a wave already travelling round the ring; the operating point is solved
     with them held).
  2. Lock point (band_lock, vctrl_lock), started the same way: vctrl held at vctrl_lock, then at
     vctrl_lock -/+ DV_K, each level LOCK_SEG. Frequency, VCO and phase-buffer power, ck0/ck1
     edges and the band lines' ripple and displacement current are taken at vctrl_lock; the gain
     from the two side levels.
  3. Start from rest, at the lock point and at the weakest setting (band 15, vctrl = VLO): every
     supply, the bias enable and the band bits ramp from 0 over T_RAMP with no .ic, and the run
     fails unless the ring is in its eight-phase mode (mode_check) over its last MODE_CYCLES
     cycles of T_REST. (The VCO's bias filter, 0.5 us, is still rising then: the ring runs slower
     than at the lock point, in the same mode.)

The loop's vctrl range, VLO..VHI (0.25 to 0.50 V): the range over which the figures below count,
and the one the pump, the hold level and the loop design take. Over it the gain stays within about
2:1 of its peak; below it the tuning footer turns off and the gain collapses (tt, band 7, first
sized ring, 0.05 V steps of the earlier 0.10..0.60 V sweep: 0.36 GHz/V from 0.15 to 0.20 V, 0.98
from 0.20 to 0.25 V, 1.64 to 1.99 from 0.25 to 0.40 V, 1.27 from 0.45 to 0.50 V, 0.98 from 0.50
to 0.55 V); above it the pump's pmos source nears the end of its headroom at the slow corner
(circuits/cp.sp header). Its middle, 0.375 V, is near the pump's hold level (0.34 to 0.38 V).

Figures printed (name = number; schematic):
  f_min_ghz, f_max_ghz   lowest and highest frequency over all bands, vctrl in VLO..VHI
  band_overlap_pct       least overlap of adjacent bands as a share of the narrower band's tuning
                         range, each band's range taken over VLO..VHI
  nonmonotonic_steps     sweep steps within VLO..VHI where a band's frequency does not rise
  band_lock, vctrl_lock_v  the band whose vctrl for F_LOCK (3.59375 GHz) is nearest the middle of
                         VLO..VHI, and that vctrl (monotone cubic through the sweep points)
  kvco_ghz_per_v         gain at the lock point: (f(vctrl_lock + DV_K) - f(vctrl_lock - DV_K)) / 2 DV_K,
                         measured in the lock-point run
  f_lock_check_ghz       frequency measured at vctrl_lock in the lock-point run
  power_vco_mw           VCO supply power at the lock point (vco cell alone)
  power_buf_mw           phase_buf supply power at the lock point (lane loads not included)
  ck_rise_ps, ck_fall_ps slowest 20-80 % rising and falling edge of ck0 and ck1 at the lock point
  band_ripple_mv         worst peak-to-peak voltage of a band line (at the VCO's port) at the lock point
  band_current_ua        worst peak displacement current of a band line at the lock point
  start_worst_deg        worst deviation from the eight-phase pattern (steps of 45 degrees,
                         p(k+4) falling where p(k) rises) of the two starts from rest
  start_duty_deg         the larger common offset of the falling edges (duty-cycle distortion)
                         of the two starts from rest
  start_f_ghz_lock       frequency at the end of the start from rest at the lock point (the VCO's
                         bias filter is still rising then, so it is below f_lock_check_ghz)
It writes $SIGNOFF_DIR/tuning.csv (corner, band, vctrl, f_ghz) with every sweep point. It exits
non-zero when a run fails (spice.run reads its log), a frequency can't be measured, or a start from
rest does not end in the eight-phase mode.

Time step, settling and window: docs/notes/vco-bench-cpu.md gives the comparisons behind TSTEP, SEG,
SETTLE and T_FIRST (each against a 1 ps step or a longer hold, at tt).
"""
import concurrent.futures
import csv
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from benches import spice  # noqa: E402

VLO, VHI = 0.25, 0.50            # the loop's vctrl range (see the docstring)
VCTRL = [0.25, 0.30, 0.35, 0.40, 0.45, 0.50]   # sweep levels, VLO..VHI (the model bench's
                                 # points too, benches/model.py VCO_VCTRL_V)
F_LOCK = 3.59375e9               # lock target: 250 MHz x 14.375
DV_K = 0.02                      # half the vctrl step of the gain measurement
T_FIRST = 1.0e-9                 # the first level is held this much longer (ring start from .ic)
SEG = 1.2e-9                     # each vctrl level
SETTLE = 0.35e-9                 # skipped after each vctrl step (a window of 0.85 ns: 1.5 cycles
                                 # down to 1.76 GHz, so three rising edges of ck0 and ck4 pooled,
                                 # two of one of them)
LOCK_SEG = 1.6e-9                # each level of the lock-point run
LOCK_SETTLE = 0.8e-9             # skipped after each step there
TSTEP = 2e-12                    # trap, maximum step
MIN_CYCLES = 1                   # least whole cycles of ck0 or of ck4 in a measurement window
T_RAMP = 1e-9                    # supply ramp of a start from rest
T_REST = 6e-9                    # length of a start from rest
MODE_CYCLES = 4                  # last whole cycles of a start from rest that are checked
MODE_TOL_DEG = 10.0              # tolerance of the eight-phase pattern
DUTY_TOL_DEG = 30.0              # tolerance of the falling edges' common offset
WORKERS = 4
NBANDS = 16
TRAPZ = getattr(np, "trapezoid", None) or np.trapz

PH = " ".join("p%d" % k for k in range(8))
CK = " ".join("ck%d" % k for k in range(8))


def level_start(i, t_first=None, seg=None):
    """Time at which vctrl level i begins (level 0 begins at 0 and lasts t_first + seg)."""
    t_first = T_FIRST if t_first is None else t_first
    seg = SEG if seg is None else seg
    return 0.0 if i == 0 else t_first + i * seg


def window(i, t_first=None, seg=None, settle=None):
    """Measurement window of level i: the level less its first settle seconds."""
    t_first = T_FIRST if t_first is None else t_first
    seg = SEG if seg is None else seg
    settle = SETTLE if settle is None else settle
    return t_first + i * seg + settle, t_first + (i + 1) * seg


def deck(c, netlist_path, name, band, levels, tstop, rest=False, save=("ck0", "ck4"), tstep=TSTEP,
         seg=None):
    """One transient of the VCO with its bias, band drivers, phase buffers and lane loads.
    levels: vctrl staircase (level_start); rest: start from a supply ramp with no .ic;
    save: node voltages written to NAME.txt after time and the five supply currents."""
    vdd = c["vdd"]
    bits = [(band >> j) & 1 for j in range(4)]
    pwl = ["0 %g" % levels[0]]
    for i in range(1, len(levels)):
        t0 = level_start(i, seg=seg)
        pwl.append("%.6e %g %.6e %g" % (t0 - 2e-12, levels[i - 1], t0, levels[i]))

    def supply(v):
        return "pwl(0 0 %.3e %g)" % (T_RAMP, v) if rest else "%g" % v

    lines = [
        "vco bench %s band %d" % (c["name"], band),
        ".include %s" % c["header"],
        ".include %s" % netlist_path,
        ".include %s" % (spice.ROOT / "benches" / "lanes.sp"),
        ".include %s" % (spice.ROOT / "benches" / "drivers.sp"),
        # KLU: the same frequency as the default solver to six digits, 27 % less CPU
        # (docs/notes/vco-bench-cpu.md); never used for .noise
        ".option method=trap klu",
        "vsup_vco vdd_vco 0 %s" % supply(vdd),
        "vsup_buf vdd_buf 0 %s" % supply(vdd),
        "vsup_bias vdd_bias 0 %s" % supply(vdd),
        "vsup_lane vdd_lane 0 %s" % supply(vdd),
        "vsup_drv vdd_drv 0 %s" % supply(vdd),
        "ven en 0 %s" % supply(vdd),
        "* bias: ib_vco feeds the VCO; the other two outputs end in 0 V sources",
        "xbias vdd_bias 0 en ib_cp ib_dtc ib_vco bias",
        "vcp_sink ib_cp 0 0",
        "vdtc_sink ib_dtc 0 0",
        "vctrl vctrl 0 pwl(%s)" % " ".join(pwl),
    ]
    for j in range(4):
        lines += [
            "vbin%d bin%d 0 %s" % (j, j, supply(vdd * bits[j])),
            "xbd%d vdd_drv 0 bin%d bo%d lg_drv_band" % (j, j, j),
            "vbm%d bo%d b%d 0" % (j, j, j),
            "cb%d b%d 0 {cwire}" % (j, j),
        ]
    lines += [
        "xvco vdd_vco 0 vctrl b0 b1 b2 b3 ib_vco %s vco" % PH,
        "xbuf vdd_buf 0 %s %s ckd phase_buf" % (PH, CK),
    ]
    lines += ["xlane%d vdd_lane 0 ck%d lane_in" % (k, k) for k in range(8)]
    lines += ["xclk vdd_lane 0 ckd clk_in_load", "cwckd ckd 0 {cwire}"]
    tran = "tran %.3e %.6e 0 %.3e" % (tstep, tstop, tstep)
    if not rest:
        ic_hi = {0, 1, 6, 7}   # a wave already travelling round the ring: p0 p1 p6 p7 high
        lines.append(".ic " + " ".join("v(p%d)=%g" % (k, vdd if k in ic_hi else 0)
                                       for k in range(8)))
        # the bias cell's core at its own operating point for the operating point (benches/spice.py
        # bias_nodeset, bias_levels: band 10 at ff_cold failed its operating point without a
        # guess, and band 7 at the slow corner's -20 C and 0.665 V with the fixed one)
        lines.append(spice.bias_nodeset("xbias", vdd, spice.bias_levels(c, netlist_path)))
    vecs = " ".join("v(%s)" % s for s in save) + " i(vsup_vco) i(vsup_buf)" + "".join(
        " i(vbm%d)" % j for j in range(4))
    lines += [
        ".control",
        "save %s" % vecs,    # only what is written: 17 % less CPU than keeping every vector
        tran,
        "wrdata %s.txt %s" % (name, vecs),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def load(folder, name, nsave):
    """Time and the columns of NAME.txt: nsave saved voltages, then i(vsup_vco), i(vsup_buf),
    i(vbm0..3). wrdata writes a (time, value) pair for each vector."""
    path = pathlib.Path(folder) / (name + ".txt")
    if not path.exists():
        raise spice.SimulationError("%s: no waveform written" % name)
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 2 * (nsave + 6) or len(d) < 10:
        raise spice.SimulationError("%s: waveform file has the wrong shape %s" % (name, d.shape))
    return d[:, 0], [d[:, 2 * k + 1] for k in range(nsave + 6)]


def crossings(t, v, th, rising=True):
    """Times at which v crosses th (rising or falling), linearly interpolated."""
    if not rising:
        v, th = -v, -th
    k = np.where((v[:-1] < th) & (v[1:] >= th))[0]
    return t[k] + (th - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def freq_in(tcs, t0, t1):
    """Frequency from lists of crossing times (one list a signal, one crossing a cycle each, e.g.
    the rising edges of ck0 and of ck4) within (t0, t1): the whole cycles of every signal that
    has at least MIN_CYCLES of them there, over their spans, pooled. Returns (f, or None when no
    signal has, the crossings of the first signal in the window)."""
    cycles, span = 0, 0.0
    first = None
    for tc in tcs:
        cc = tc[(tc > t0) & (tc < t1)]
        if first is None:
            first = cc
        if len(cc) < MIN_CYCLES + 1:
            continue
        cycles += len(cc) - 1
        span += cc[-1] - cc[0]
    if cycles == 0:
        return None, first
    return cycles / span, first


def sweep_band(c, netlist_path, folder, band, levels):
    name = "vco_b%02d" % band
    tstop = T_FIRST + len(levels) * SEG
    spice.run(folder, name, deck(c, netlist_path, name, band, levels, tstop))
    t, cols = load(folder, name, 2)
    tcs = [crossings(t, cols[k], c["vdd"] / 2) for k in (0, 1)]
    out = []
    for i, vc in enumerate(levels):
        f, _ = freq_in(tcs, *window(i))
        if f is None:
            raise spice.SimulationError("%s: no whole cycle of ck0 or of ck4 at vctrl = %g V"
                                        % (name, vc))
        out.append(f)
    return out


def tuning_curves(c, netlist_path, folder, bands, vctrls):
    """Frequency (Hz) of each band in BANDS at each control voltage in VCTRLS (V): f_hz[band][k],
    in the order given. Schematic, at the corner c (spice.corner()); one staircase transient a
    band (vctrl levels in rising order, SEG each), up to WORKERS at once through spice.run.
    Cost: (T_FIRST + len(vctrls) x SEG) of simulated time a band, about 1 CPU-second a
    nanosecond (16 bands x 4 levels, 93 ns, took 90 to 104 CPU-seconds; the bench now takes 6).
    Raises spice.SimulationError when a run fails or a level holds too few cycles."""
    vctrls = [float(v) for v in vctrls]
    if not vctrls or not list(bands):
        raise spice.SimulationError("tuning_curves: no bands or no control voltages")
    order = sorted(range(len(vctrls)), key=lambda k: vctrls[k])
    levels = [vctrls[k] for k in order]
    bands = list(bands)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        got = list(ex.map(lambda b: sweep_band(c, netlist_path, folder, b, levels), bands))
    result = []
    for f_sorted in got:
        f = [0.0] * len(vctrls)
        for pos, k in enumerate(order):
            f[k] = f_sorted[pos]
        result.append(f)
    return result


def check_curves(r, nlevels):
    """SimulationError unless R is NBANDS lists of NLEVELS frequencies (floats, 0.1 to 100 GHz)."""
    if not (isinstance(r, list) and len(r) == NBANDS and all(
            isinstance(row, list) and len(row) == nlevels
            and all(isinstance(x, float) and 1e8 < x < 1e11 for x in row) for row in r)):
        raise spice.SimulationError("tuning curves: not %d bands of %d levels" % (
            NBANDS, nlevels))


def all_tuning_curves(c, netlist_path, folder, vctrls):
    """tuning_curves of all NBANDS bands at VCTRLS, run by the calling bench in FOLDER (its own
    run folder: nothing is shared with another bench), checked (check_curves). The vco bench's
    rows and the model bench's parameter file both take it. Returns f_hz[band][k]."""
    vctrls = [float(v) for v in vctrls]
    r = [[float(x) for x in row]
         for row in tuning_curves(c, netlist_path, folder, range(NBANDS), vctrls)]
    check_curves(r, len(vctrls))
    return r


def slews(t, v, t0, t1, vdd):
    """20-80 % rise and fall times (s) of every whole edge of v within [t0, t1]."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    m = (t >= t0) & (t <= t1)
    t, v = t[m], v[m]
    r_lo, r_hi = crossings(t, v, lo), crossings(t, v, hi)
    f_hi, f_lo = crossings(t, v, hi, False), crossings(t, v, lo, False)
    rise = [h - lo_ for lo_ in r_lo for h in r_hi[r_hi > lo_][:1]]
    fall = [lo_ - h for h in f_hi for lo_ in f_lo[f_lo > h][:1]]
    return rise, fall


def lock_run(c, netlist_path, folder, band, vc):
    """Lock-point run: vctrl at vc, then vc - DV_K, then vc + DV_K (levels 0, 1, 2), each held
    LOCK_SEG and measured after LOCK_SETTLE."""
    name = "vco_lock"
    levels = [vc, vc - DV_K, vc + DV_K]
    tstop = T_FIRST + len(levels) * LOCK_SEG
    spice.run(folder, name, deck(c, netlist_path, name, band, levels, tstop, seg=LOCK_SEG,
                                 save=("ck0", "ck1", "ck4", "b0", "b1", "b2", "b3")))
    t, cols = load(folder, name, 7)
    vdd = c["vdd"]
    ck0, ck1, ck4 = cols[0], cols[1], cols[2]
    tcs = [crossings(t, w, vdd / 2) for w in (ck0, ck4)]
    f = []
    for i in range(3):
        w0, w1 = window(i, seg=LOCK_SEG, settle=LOCK_SETTLE)
        fi, cc = freq_in(tcs, w0, w1)
        if fi is None:
            raise spice.SimulationError("vco_lock: too few cycles at level %d" % i)
        f.append((fi, cc))
    f0, c0 = f[0]
    if len(c0) < 2:
        raise spice.SimulationError("vco_lock: no whole cycle of ck0 at vctrl_lock")
    m = (t >= c0[0]) & (t <= c0[-1])
    span = c0[-1] - c0[0]
    ivco, ibuf = cols[7], cols[8]
    p_vco = -vdd * TRAPZ(ivco[m], t[m]) / span
    p_buf = -vdd * TRAPZ(ibuf[m], t[m]) / span
    w0, w1 = window(0, seg=LOCK_SEG, settle=LOCK_SETTLE)
    rise, fall = [], []
    for wave in (ck0, ck1):
        r, fl = slews(t, wave, w0, w1, vdd)
        if not r or not fl:
            raise spice.SimulationError("vco_lock: no whole edge of ck0/ck1 in the window")
        rise.append(max(r))
        fall.append(max(fl))
    ripple = max(float(np.ptp(cols[3 + j][m])) for j in range(4))
    current = max(float(np.max(np.abs(cols[9 + j][m]))) for j in range(4))
    kvco = (f[2][0] - f[1][0]) / (2 * DV_K)
    return {"f": f0, "p_vco": p_vco, "p_buf": p_buf, "rise": max(rise), "fall": max(fall),
            "ripple": ripple, "current": current, "kvco": kvco}


def mode_check(t, waves, vdd, cycles=MODE_CYCLES):
    """How far the ring's last CYCLES whole cycles are from its eight-phase mode.

    waves: p0..p7. Taken from p0's rising edges (the last CYCLES + 1 of them): the period, then for
    every node k the phase (degrees, against p0's rising edge) of its rising and of its falling
    edges in those cycles, each taken where the node crosses the middle of its own swing over the
    last half of the record. In the eight-phase mode p(k) rises at k x 45 degrees and falls at
    k x 45 + 180 degrees, so that adjacent phases are 45 degrees apart in order and p(k + 4) falls
    where p(k) rises (p(k) and p(k + 4) complementary); each node must also swing over at least
    half the supply. The falling edges may share one offset from k x 45 + 180 degrees (duty-cycle
    distortion of the starved ring, the same on every node). Returns (worst deviation in degrees
    of any edge from the pattern, that common offset of the falling edges in degrees, frequency in
    Hz), 180 degrees for both when a node does not swing or misses an edge; raises
    spice.SimulationError when there are too few edges to tell."""
    if len(waves) != 8:
        raise spice.SimulationError("mode_check: need eight waveforms, got %d" % len(waves))
    tail = t >= t[-1] - 0.5 * (t[-1] - t[0])
    mid = [0.5 * (w[tail].min() + w[tail].max()) for w in waves]
    r0 = crossings(t, waves[0], mid[0])
    if len(r0) < cycles + 2:
        raise spice.SimulationError("mode_check: p0 has %d rising edges, fewer than %d"
                                    % (len(r0), cycles + 2))
    r0 = r0[-(cycles + 1):]
    per = float(np.mean(np.diff(r0)))
    m = (t >= r0[0]) & (t <= r0[-1])
    dev = {True: [], False: []}        # rising and falling edges: phase less the pattern's
    for k in range(8):
        w = waves[k]
        if w[m].max() - w[m].min() < 0.5 * vdd:
            return 180.0, 180.0, 1.0 / per
        for rising in (True, False):
            tk = crossings(t, w, mid[k], rising)
            want = 45.0 * k + (0.0 if rising else 180.0)
            for a, b in zip(r0[:-1], r0[1:]):
                # each edge against its own cycle of p0, so that a frequency still drifting
                # (the bias filter settling) does not read as a phase error
                e = tk[(tk >= a) & (tk < b)]
                if len(e) != 1:
                    return 180.0, 180.0, 1.0 / per
                ph = (e[0] - a) / (b - a) * 360.0
                dev[rising].append(float(np.mod(ph - want + 180.0, 360.0) - 180.0))
    # the falling edges may all sit off 180 degrees by one common duty-cycle offset (a starved
    # ring falls more slowly than it rises); that offset is returned apart
    duty = float(np.mean(dev[False]))
    worst = max(max(abs(x) for x in dev[True]), max(abs(x - duty) for x in dev[False]))
    return worst, duty, 1.0 / per


def rest_run(c, netlist_path, folder, name, band, vc):
    spice.run(folder, name, deck(c, netlist_path, name, band, [vc], T_REST, rest=True,
                                 save=tuple("p%d" % k for k in range(8))))
    t, cols = load(folder, name, 8)
    try:
        return mode_check(t, cols[:8], c["vdd"])
    except spice.SimulationError as exc:
        tail = t > t[-1] - 1e-9
        raise spice.SimulationError(
            "start from rest, band %d, vctrl %g V: the ring does not oscillate (%s; p0..p7 over "
            "the last ns %s V)" % (band, vc, exc, " ".join(
                "%.2f-%.2f" % (w[tail].min(), w[tail].max()) for w in cols[:8])))


def lock_band(curves, vgrid):
    """The band whose vctrl for F_LOCK lies inside VLO..VHI nearest its middle, that vctrl (monotone
    piecewise-cubic interpolation of the sweep points), or None."""
    from scipy.interpolate import PchipInterpolator
    mid = 0.5 * (VLO + VHI)
    best = None
    for b, f in enumerate(curves):
        f = np.asarray(f)
        if np.any(np.diff(f) <= 0) or not f[0] <= F_LOCK <= f[-1]:
            continue
        inv = PchipInterpolator(f, vgrid)
        vl = float(inv(F_LOCK))
        if best is None or abs(vl - mid) < abs(best[1] - mid):
            best = (b, vl)
    return best


def main():
    c = spice.corner()
    folder = c["dir"]
    netlist = c["netlist"]
    curves = all_tuning_curves(c, netlist, folder, VCTRL)
    print("# tuning curves: all %d bands, this bench's own runs (vco_b00..vco_b%02d)"
          % (NBANDS, NBANDS - 1))
    with open(pathlib.Path(folder) / "tuning.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "band", "vctrl", "f_ghz"])
        for b in range(NBANDS):
            for vc, fr in zip(VCTRL, curves[b]):
                w.writerow([c["name"], b, "%.3f" % vc, "%.5f" % (fr / 1e9)])

    vc = np.array(VCTRL)
    use = (vc >= VLO - 1e-9) & (vc <= VHI + 1e-9)
    cu = [np.array(curves[b])[use] for b in range(NBANDS)]
    lo = [x.min() for x in cu]
    hi = [x.max() for x in cu]
    overlaps = []
    for b in range(NBANDS - 1):
        ov = min(hi[b], hi[b + 1]) - max(lo[b], lo[b + 1])
        narrow = min(hi[b] - lo[b], hi[b + 1] - lo[b + 1])
        if narrow <= 0:
            raise spice.SimulationError("band %d or %d does not tune" % (b, b + 1))
        overlaps.append(100.0 * ov / narrow)
    nonmono = sum(int(np.sum(np.diff(x) <= 0)) for x in cu)

    best = lock_band(cu, vc[use])
    if best is None:
        raise spice.SimulationError("no band reaches %.5g GHz within vctrl %g..%g V"
                                    % (F_LOCK / 1e9, VLO, VHI))
    band_lock, vctrl_lock = best
    vctrl_lock = round(vctrl_lock, 4)
    jobs = [("lock", lambda: lock_run(c, netlist, folder, band_lock, vctrl_lock)),
            ("rest_lock", lambda: rest_run(c, netlist, folder, "vco_rest_lock", band_lock,
                                           vctrl_lock)),
            ("rest_weak", lambda: rest_run(c, netlist, folder, "vco_rest_weak", NBANDS - 1, VLO))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        futs = {k: ex.submit(fn) for k, fn in jobs}
        res = {k: f.result() for k, f in futs.items()}
    lk = res["lock"]
    start_worst = max(res["rest_lock"][0], res["rest_weak"][0])
    start_duty = max(abs(res["rest_lock"][1]), abs(res["rest_weak"][1]))

    print("f_min_ghz = %.4f" % (min(lo) / 1e9))
    print("f_max_ghz = %.4f" % (max(hi) / 1e9))
    print("band_overlap_pct = %.2f" % min(overlaps))
    print("nonmonotonic_steps = %d" % nonmono)
    print("band_lock = %d" % band_lock)
    print("vctrl_lock_v = %.4f" % vctrl_lock)
    print("kvco_ghz_per_v = %.4f" % (lk["kvco"] / 1e9))
    print("f_lock_check_ghz = %.4f" % (lk["f"] / 1e9))
    print("power_vco_mw = %.4f" % (lk["p_vco"] * 1e3))
    print("power_buf_mw = %.4f" % (lk["p_buf"] * 1e3))
    print("ck_rise_ps = %.2f" % (lk["rise"] * 1e12))
    print("ck_fall_ps = %.2f" % (lk["fall"] * 1e12))
    print("band_ripple_mv = %.3f" % (lk["ripple"] * 1e3))
    print("band_current_ua = %.2f" % (lk["current"] * 1e6))
    print("start_worst_deg = %.2f" % start_worst)
    print("start_duty_deg = %.2f" % start_duty)
    print("start_f_ghz_lock = %.4f" % (res["rest_lock"][2] / 1e9))
    if start_worst > MODE_TOL_DEG or start_duty > DUTY_TOL_DEG:
        raise spice.SimulationError(
            "a start from rest did not end in the eight-phase mode: worst %.1f degrees off, "
            "falling edges %.1f degrees off (lock point %.1f, band 15 at %g V %.1f)"
            % (start_worst, start_duty, res["rest_lock"][0], VLO, res["rest_weak"][0]))


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as exc:
        print("vco bench: %s" % exc, file=sys.stderr)
        sys.exit(1)
