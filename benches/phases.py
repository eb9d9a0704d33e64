#!/usr/bin/env python3
"""Bench `phases`: the spacing of the eight output phases under mismatch, on transistors.

Run by signoff as a command bench (cells vco, phase_buf, bias), from the project root:
    signoff sim signoff/rudi.toml phases --corner tt
with SIGNOFF_HEADER (models, .temp, the corner's .params), SIGNOFF_NETLIST (the three cells),
SIGNOFF_DIR (the run folder), SIGNOFF_VDD and SIGNOFF_VT_SIGMA set.

What is simulated, as the macro (circuits/rudi.sp) connects it:
  bias (en = 1) --ib_vco--> vco --p0..p7--> phase_buf --ck0..ck7--> lane_in x 8 (benches/lanes.sp),
  and the phase_buf's clock chain od (ckd) --> clk_in_load (the divider's and the DTC's clock
  inputs). The bias cell's other two outputs end in ib_sink (benches/drivers.sp), as the pump's
  and the DTC's diodes end them. The band
  bits come from constant logic levels through the band line driver (lg_drv_band of
  benches/drivers.sp); vctrl is held by a source,
  as the loop filter holds it at lock. Every ring node carries the macro's {cwire} besides the
  cells' own.

The lock points, found at this corner with short runs (nothing is read from another bench):
  1. for each target (3.0 and 4.0 GHz) the band nearest to it at VCTRL_MID, by bisection on the
     band code with short held runs (the two searches share their runs);
  2. a vctrl staircase in that band (VCTRL_STEPS, LEVEL_VCTRL_NS each); a neighbouring band is
     taken if the target lies outside the band's curve; vctrl by linear interpolation on it;
  3. the nominal run (no mismatch) at that vctrl; if its frequency is more than F_TOL off the
     target, one secant step on vctrl from the curve's local slope, and the nominal run again.
     The bench fails if the point is still more than F_TOL_SEED off.

Mismatch: SEEDS fixed seeds (1..SEEDS). For each seed a copy of the cells' netlist is written in
which every transistor of the vco, the phase_buf and the bias cell (the ring, the latch, the
band's MOS capacitors, the footers, the buffers and the bias reference; printed as
devices_mismatched) carries an instance parameter delvtrand, a Gaussian of sigma
SIGNOFF_VT_SIGMA / sqrt(fins), fins = nfin x nf x m of the instance. That is the project's reading
of the specification's mismatch (a 20 mV sigma threshold offset, read as that of one fin at the
20 nm gate, as FinFET mismatch is quoted per fin, and scaled by Pelgrom's area law: the fins'
offsets average; a longer gate is not credited). The draws come from numpy's
default_rng((seed, crc32(cell name))), one stream a cell in the order of the cell's devices,
through the same function as bench mismatch (benches/mismatch.py draw()). The bench prints the
per-fin sigma and the smallest and largest instance sigma. The bench's loads (lane inputs,
clk_in_load, ib_sink, the band drivers) stay nominal: they are not part of the IP. The same seed
gives the same draw at both frequencies (one die at two rates) and at every corner. In ngspice 45
with the kit's OSDI BSIM-CMG model, delvtrand is an instance parameter that shifts the threshold
down by its value for both polarities (+20 mV gives the current of a 20 mV larger |Vgs|); a small
check deck showed it (docs/notes/phases-delvtrand.md). Each draw's sign is random, so the
direction does not matter here.

Each seed at each lock point is re-locked to the target frequency, as the loop (and the band
search) would re-lock the die: the offsets of the bias cell and the VCO's footers move each die's
frequency at the nominal point by up to about 5 % (f_seed_spread_pct; 22 % with an earlier VCO). A
short probe run at the nominal band and vctrl gives the seed's frequency factor; the vctrl for the
target is predicted from the band's probes; a prediction outside RELOCK_RANGE is checked with a
probe at the range's end, and only a target beyond it moves the band (to the one whose nominal
frequency at VCTRL_MID is nearest target / factor, then code by code, BAND_MOVES at most), with a
probe at VCTRL_MID in each. The measured run is made at the predicted vctrl, with secant steps
while it is more than F_TOL_SEED off (SEED_RUNS measured runs at most); the bench fails if a seed's
measured frequency is then more than F_TOL_FAIL off the target. A seed that no band brings to the
target (a slow die at 4.0 GHz at ss_hot, a fast one at 3.0 GHz at ff_cold) is measured at the end
of the range nearest the target (band 0 with vctrl at the top of RELOCK_RANGE, or band 15 at its
bottom), counted in seed_runs_off_target and named in a line of its own; its spacing counts in
spacing_error_deg like any other (the spacing follows the die, see below).
The spacing is read in degrees of the seed's own period, so a small frequency error moves it little.
Each measured run (nominal or seed): the ring starts from .ic on its eight nodes (an operating
point is solved with them held), runs SETTLE_NS to settle with vctrl held, and is measured over at
least MEAS_CYCLES whole output cycles after that. A nominal run at tt showed the spacing within
0.01 degrees of its final value after 1.5 ns, and drifting 0.05 degrees over the next 8 ns; the
bench prints the drift between the two halves of every window (settle_drift_deg). Each seed's
eight mean spacings at 3.0 and 4.0 GHz, in different bands, agreed within 2.7 degrees pair by pair
in the runs at the three corners (spacing.csv): the spacing follows the die, and a frequency off
by the re-lock tolerance moves it little.
The rising edges of ck0..ck7 at vdd/2 (model/measure.py edges()) are grouped into cycles and their
adjacent spacings taken in degrees of each cycle's period, ck7 -> ck0 of the next cycle included
(model/spacing.py).

Figures printed (name = number), all from the schematic:
  spacing_error_deg          largest |adjacent spacing - 45 deg| over every seed, both frequencies,
                             every pair and every measured cycle (the row's figure)
  spacing_error_3ghz_deg, spacing_error_4ghz_deg   the same at each frequency
  spacing_nominal_3ghz_deg, spacing_nominal_4ghz_deg   without mismatch (the systematic part)
  seeds                      mismatch seeds run at each frequency
  worst_seed, worst_pair, worst_freq_ghz   where spacing_error_deg falls (pair k: ck(k) -> ck(k+1);
                             7: ck7 -> ck0)
  band_3ghz, vctrl_3ghz_v, f_3ghz_ghz (and _4ghz)   the lock point and its nominal frequency
  f_seed_spread_pct          largest |f_seed / f_nominal - 1| over the seeds at the nominal vctrl
                             (the probes)
  f_seed_error_pct           largest |f_seed / target - 1| of the measured runs (after re-tuning)
  seeds_band_moved           seed runs (of 2 x seeds) that were re-locked in another band
  seed_runs_off_target, f_off_target_pct   seed runs that no band brings to the target, and the
                             largest |f / target - 1| among them (0 when there are none)
  settle_drift_deg           largest change of any pair's mean spacing between the first and the
                             second half of a run's window (a check that the ring had settled)
  devices_mismatched         transistors that carry a delvtrand draw
  vt_sigma_per_fin_mv, instance_sigma_min_mv, instance_sigma_max_mv   the draw's sigma of one
                             fin, and of the largest and the smallest instance
  cpu_minutes                ngspice CPU time of all the bench's runs
It exits non-zero when a run fails (spice.run reads the log), an edge set is garbled or a figure
can't be measured.

Options: rshunt = 1e12 (1 Tohm from every node to ground) and noopiter, as the operating point of
two ff_cold seeds failed without them (a probe that converged either way gave the same edges). Time
step: trap, 2 ps maximum (a 4 ps maximum failed with "Timestep too small" at tt; 1 ps moved the
nominal spacings by under 0.03 degrees against 2 ps).
"""
import concurrent.futures
import pathlib
import re
import resource
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import mismatch, spice  # noqa: E402
from model import measure, spacing  # noqa: E402

TARGETS = (("3ghz", 3.0e9), ("4ghz", 4.0e9))
SEEDS = 8                      # mismatch seeds at each frequency
MISMATCH_CELLS = ("vco", "phase_buf", "bias")
# vctrl: the loop runs it over 0.25 .. 0.50 V (the vco's header and bench); lock points are found
# and seeds re-locked within that range, and secant steps may go to VCTRL_LIMITS
VCTRL_MID = 0.375
VCTRL_STEPS = [0.25, 0.3125, 0.375, 0.4375, 0.50]
VCTRL_LIMITS = (0.15, 0.55)
BAND_SETTLE_NS = 1.2           # band search runs: settling, then a window of two whole cycles
BAND_WINDOW_NS = 1.0           # down to 2 GHz
TSTART_NS = 1.5                # first staircase level held longer (bias and ring start-up)
LEVEL_VCTRL_NS = 1.5           # each vctrl level of the vctrl staircase
SKIP_NS = 0.4                  # skipped after each staircase step (the window left, 1.1 ns,
                               # holds two whole cycles down to 2 GHz)
SETTLE_NS = 1.6                # held runs: settling before the measured cycles
MEAS_CYCLES = 6                # held runs: least whole cycles measured
PROBE_SETTLE_NS = 1.2          # seed probes: settling, then the frequency over PROBE_CYCLES
PROBE_CYCLES = 2
PROBE_F_LOW = 0.7              # a probe is long enough for PROBE_CYCLES down to 0.7 x target
F_TOL = 0.002                  # nominal run within 0.2 % of the target, else one secant step
F_TOL_FAIL = 0.03              # a seed still more than 3 % off: the lock point is not found
F_TOL_SEED = 0.02              # a seed's measured run more than 2 % off: another secant step;
                               # the nominal run more than 2 % off: the bench fails
SEED_RUNS = 3                  # measured runs of a seed at most
RELOCK_RANGE = (VCTRL_STEPS[0], VCTRL_STEPS[-1])   # a seed is re-locked with vctrl here
BAND_MOVES = 3                 # band moves of a seed at most
MAX_STEP = "2p"
WORKERS = 4
PH = " ".join("p%d" % k for k in range(8))
CK = " ".join("ck%d" % k for k in range(8))


# ---------------------------------------------------------------------------------------------
# the netlist with mismatch
# ---------------------------------------------------------------------------------------------

def device_lines(text, cells=MISMATCH_CELLS):
    """Every transistor statement inside the named subcircuits, in the netlist's order, as
    (cell, device name, index of its last line, fins) with fins = nfin x nf x m of the statement
    (signoff writes the kit's devices with the N prefix of OSDI instances). The cells hold no
    X instance of another cell (a netlist where one does fails: its devices would go undrawn)."""
    lines = text.splitlines()
    out, inside = [], None
    for i, ln in enumerate(lines):
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            name = low.split()[1]
            inside = name if name in cells else None
            continue
        if low.startswith(".ends"):
            inside = None
            continue
        if inside and s[:1] in ("X", "x"):
            raise spice.SimulationError("%s: an X instance in a drawn cell (%s): its devices "
                                        "would not be drawn" % (inside, s.split()[0]))
        if inside and s[:1] in ("N", "n"):
            j = i
            while j + 1 < len(lines) and lines[j + 1].lstrip().startswith("+"):
                j += 1
            st = " ".join([lines[i]] + [x.lstrip()[1:] for x in lines[i + 1:j + 1]])
            if "delvtrand" in st.lower():
                raise spice.SimulationError("line %d already carries delvtrand" % (i + 1))
            f = st.split()
            p = mismatch._params(f[1:])
            where = "%s %s" % (inside, f[0])
            fins = 1
            for k in ("nfin", "nf", "m"):
                fins *= mismatch._count(p, k, where)
            out.append((inside, f[0], j, fins))
    return lines, out


def mismatched_netlist(text, seed, sigma):
    """The cells' netlist with a seeded Gaussian delvtrand on every transistor of MISMATCH_CELLS:
    sigma / sqrt(fins) an instance, one stream a cell (benches/mismatch.py draw(): the seed and
    the cell's name, in the order the devices stand in the cell). seed None: nominal.
    Returns (text, devices, draws in volts)."""
    lines, devs = device_lines(text)
    per_cell = {c: [d for d in devs if d[0] == c] for c in MISMATCH_CELLS}
    if any(not v for v in per_cell.values()):
        raise spice.SimulationError("no transistors found in %s" % {
            c: len(v) for c, v in per_cell.items()})
    if seed is None:
        return text, devs, np.zeros(len(devs))
    dv = {}
    for cell, cdevs in per_cell.items():
        d = mismatch.draw([{"fins": x[3]} for x in cdevs], seed, sigma, cell)
        dv.update({x[2]: v for x, v in zip(cdevs, d)})
    draw = np.array([dv[d[2]] for d in devs])
    for (_, _, j, _), v in zip(devs, draw):
        lines[j] = lines[j].rstrip() + " delvtrand=%.6e" % v
    return "\n".join(lines) + "\n", devs, draw


def sigma_range(devs, sigma):
    """(smallest, largest) instance sigma, volts, of device_lines()' devices."""
    s = [sigma / np.sqrt(d[3]) for d in devs]
    return min(s), max(s)


def band_driver():
    """The band line driver of benches/drivers.sp (its absence is a failure, not a fallback)."""
    text = (ROOT / "benches" / "drivers.sp").read_text()
    if not re.search(r"^\.subckt\s+lg_drv_band\b", text, re.M | re.I):
        raise spice.SimulationError("benches/drivers.sp has no subckt lg_drv_band")
    return "lg_drv_band"


# ---------------------------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------------------------

def pwl(levels, t0_ns, level_ns, first_ns):
    """A staircase: levels[0] from 0 for first_ns + level_ns, then each level for level_ns."""
    pts = ["0 %g" % levels[0]]
    for i in range(1, len(levels)):
        t = t0_ns + first_ns + i * level_ns
        pts.append("%.4fn %g %.4fn %g" % (t - 0.02, levels[i - 1], t, levels[i]))
    return "pwl(%s)" % " ".join(pts)


def deck(c, netlist_path, title, band_src, vctrl_src, tstop_ns, wr):
    """VCO, bias, phase_buf and the lanes' loads. band_src: four source values (DC or pwl) of the
    band driver inputs b0..b3; vctrl_src likewise."""
    vdd = c["vdd"]
    drv = band_driver()
    lines = [
        "* phases bench %s, corner %s" % (title, c["name"]),
        ".include %s" % c["header"],
        ".include %s" % netlist_path,
        ".include %s" % (ROOT / "benches" / "lanes.sp"),
        ".include %s" % (ROOT / "benches" / "drivers.sp"),
        # the operating point with the ring held by .ic must converge for every draw: rshunt
        # (1 Tohm from every node to ground, 0.7 pA at most) and noopiter (straight to gmin
        # stepping) each saved a seed at ff_cold whose operating point failed without them; where
        # both solve, the runs agree to every printed digit
        ".option method=trap rshunt=1e12 noopiter",
        "vdd vdd 0 %g" % vdd,
        "ven bias_en 0 %g" % vdd,
        "xbias vdd 0 bias_en ib_cp ib_dtc ib_vco bias",
        # the bias cell's core at its own operating point for this deck's (benches/spice.py
        # bias_nodeset, bias_levels: band 14 at ff_cold failed its operating point without a
        # guess, band 3 at ss_hot its first time point with the fixed one)
        spice.bias_nodeset("xbias", vdd, spice.bias_levels(c, netlist_path)),
        "xcpl ib_cp 0 ib_sink", "xdtl ib_dtc 0 ib_sink",
        "vc vctrl 0 %s" % vctrl_src,
    ]
    for k in range(4):
        lines += ["vbi%d bi%d 0 %s" % (k, k, band_src[k]),
                  "xbd%d vdd 0 bi%d band%d %s" % (k, k, k, drv),
                  "cwb%d band%d 0 {cwire}" % (k, k)]
    lines += [
        "xvco vdd 0 vctrl band0 band1 band2 band3 ib_vco %s vco" % PH,
        "xbuf vdd 0 %s %s ckd phase_buf" % (PH, CK),
        "xclk vdd 0 ckd clk_in_load",
        "cwckd ckd 0 {cwire}",
    ]
    lines += ["xl%d vdd 0 ck%d lane_in" % (k, k) for k in range(8)]
    lines += ["cw%d p%d 0 {cwire}" % (k, k) for k in range(8)]
    lines += [
        # a wave already travelling round the ring: p0 p1 p6 p7 high (as the vco bench starts it)
        ".ic " + " ".join("v(p%d)=%g" % (k, vdd if k in (0, 1, 6, 7) else 0) for k in range(8)),
        ".save " + " ".join("v(ck%d)" % k for k in range(8)),
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "tran %s %gn 0 %s" % (MAX_STEP, tstop_ns, MAX_STEP),
        "wrdata %s %s" % (wr, " ".join("v(ck%d)" % k for k in range(8))),
        ".endc", ".end", ""]
    return "\n".join(lines)


def bits(band, vdd):
    return ["%g" % (vdd if (band >> k) & 1 else 0.0) for k in range(4)]


def run_edges(c, folder, name, text):
    """Run a deck and return (t, [rising edges of ck0..ck7])."""
    wr = name + ".dat"
    spice.run(folder, name, text)
    path = folder / wr
    if not path.exists():
        raise spice.SimulationError("%s: no waveform written" % name)
    d = np.loadtxt(path, skiprows=1)
    path.unlink()
    if d.ndim != 2 or d.shape[1] != 9 or d.shape[0] < 100:
        raise spice.SimulationError("%s: waveform of shape %s" % (name, d.shape))
    t = d[:, 0]
    return t, [measure.edges(t, d[:, 1 + k], c["vdd"] / 2) for k in range(8)]


def freq_between(ck0, t0, t1, name, least=3):
    e = ck0[(ck0 >= t0) & (ck0 <= t1)]
    if e.size < least:
        raise spice.SimulationError("%s: %d ck0 edges in %.3g .. %.3g s" % (name, e.size, t0, t1))
    return (e.size - 1) / (e[-1] - e[0])


# ---------------------------------------------------------------------------------------------
# lock points
# ---------------------------------------------------------------------------------------------

def band_frequency(c, folder, netlist_path, band):
    """Frequency of one band at VCTRL_MID, from a short held run."""
    name = "band_b%02d" % band
    tstop = BAND_SETTLE_NS + BAND_WINDOW_NS
    _, e = run_edges(c, folder, name, deck(c, netlist_path, "band %d" % band,
                                           bits(band, c["vdd"]), "%g" % VCTRL_MID, tstop,
                                           name + ".dat"))
    return freq_between(e[0], BAND_SETTLE_NS * 1e-9, tstop * 1e-9, name, least=2)


class BandCache:
    """Band frequencies at VCTRL_MID, each measured once however many searches (threads) ask."""

    def __init__(self, c, folder, netlist_path):
        self.args = (c, folder, netlist_path)
        self.f = {}
        self.locks = {b: threading.Lock() for b in range(16)}

    def __call__(self, band):
        with self.locks[band]:
            if band not in self.f:
                self.f[band] = band_frequency(*self.args, band)
            return self.f[band]


def band_search(c, folder, netlist_path, target, cache=None):
    """The band whose frequency at VCTRL_MID is nearest the target, by bisection on the code (a
    higher code is a lower frequency). cache: a BandCache shared by several searches."""
    f = cache or BandCache(c, folder, netlist_path)

    lo, hi = 0, 15
    if target >= f(lo):
        return lo
    if target <= f(hi):
        return hi
    while hi - lo > 1:                      # f(lo) > target > f(hi)
        mid = (lo + hi) // 2
        if f(mid) > target:
            lo = mid
        else:
            hi = mid
    return min((lo, hi), key=lambda b: abs(f(b) - target))


def vctrl_curve(c, folder, netlist_path, band, tag=""):
    name = "curve%s_b%02d" % (tag, band)
    tstop = TSTART_NS + len(VCTRL_STEPS) * LEVEL_VCTRL_NS
    _, e = run_edges(c, folder, name, deck(
        c, netlist_path, "vctrl staircase band %d" % band, bits(band, c["vdd"]),
        pwl(VCTRL_STEPS, 0.0, LEVEL_VCTRL_NS, TSTART_NS), tstop, name + ".dat"))
    f = []
    for i in range(len(VCTRL_STEPS)):
        t1 = (TSTART_NS + (i + 1) * LEVEL_VCTRL_NS) * 1e-9
        t0 = t1 - (LEVEL_VCTRL_NS - SKIP_NS) * 1e-9
        f.append(freq_between(e[0], t0, t1, "%s, vctrl %g" % (name, VCTRL_STEPS[i]), least=2))
    f = np.array(f)
    if np.any(np.diff(f) <= 0):
        raise spice.SimulationError("%s: the frequency does not rise with vctrl: %s" % (name, f))
    return f


def lock_point(c, folder, netlist_path, target, cache=None):
    """Band and vctrl for `target` from the curves; returns (band, vctrl, local slope Hz/V)."""
    band = band_search(c, folder, netlist_path, target, cache)
    tried = set()
    while band not in tried and 0 <= band <= 15:
        tried.add(band)
        f = vctrl_curve(c, folder, netlist_path, band, "_%.0fmhz" % (target / 1e6))
        if target < f[0]:
            band += 1               # a higher code is a lower frequency
            continue
        if target > f[-1]:
            band -= 1
            continue
        i = int(np.searchsorted(f, target)) - 1
        i = min(max(i, 0), len(f) - 2)
        v = VCTRL_STEPS
        slope = (f[i + 1] - f[i]) / (v[i + 1] - v[i])
        return band, v[i] + (target - f[i]) / slope, slope
    raise spice.SimulationError("no band reaches %.3f GHz within vctrl %g..%g V" % (
        target / 1e9, VCTRL_STEPS[0], VCTRL_STEPS[-1]))


# ---------------------------------------------------------------------------------------------
# held runs
# ---------------------------------------------------------------------------------------------

def held_run(c, folder, netlist_path, name, band, vctrl, target, f_low=0.85):
    """One run with vctrl held: (frequency, the edges grouped into cycles).
    The run is long enough for MEAS_CYCLES whole cycles after SETTLE_NS down to f_low x target."""
    period = 1.0 / target
    tstop = SETTLE_NS + (MEAS_CYCLES + 1.5) * period / f_low * 1e9
    _, e = run_edges(c, folder, name, deck(c, netlist_path, name, bits(band, c["vdd"]),
                                           "%.6f" % vctrl, tstop, name + ".dat"))
    try:
        g = spacing.cycles(e, SETTLE_NS * 1e-9, tstop * 1e-9, min_cycles=MEAS_CYCLES)
    except spacing.MeasurementError as x:
        raise spice.SimulationError("%s: %s" % (name, x)) from None
    return (g[0].size - 1) / (g[0][-1] - g[0][0]), g


def measured(name, g, f_expected):
    """The spacing error of grouped edges (ck0's cycle checked against 1 / f_expected) and the
    drift between the window's halves."""
    try:
        err = spacing.spacing_error(g, period=1.0 / f_expected)
        s = spacing.spacings(g, period=1.0 / f_expected)
    except spacing.MeasurementError as x:
        raise spice.SimulationError("%s: %s" % (name, x)) from None
    h = s.shape[0] // 2
    return err, float(np.max(np.abs(s[:h].mean(axis=0) - s[h:].mean(axis=0))))


def probe(c, folder, netlist_path, name, band, vctrl, target):
    """A short run with vctrl held: the frequency over PROBE_CYCLES after PROBE_SETTLE_NS."""
    tstop = PROBE_SETTLE_NS + (PROBE_CYCLES + 1.0) / (PROBE_F_LOW * target) * 1e9
    _, e = run_edges(c, folder, name, deck(c, netlist_path, name, bits(band, c["vdd"]),
                                           "%.6f" % vctrl, tstop, name + ".dat"))
    return freq_between(e[0], PROBE_SETTLE_NS * 1e-9, tstop * 1e-9, name)


def seed_run(c, folder, netlist_path, tag, seed, band0, v0, slope0, target, cache):
    """A mismatch seed at one lock point, re-locked to the target as the loop would re-lock the
    die. A probe at the nominal band and vctrl gives the die's frequency factor f0 / target.
    Within a band, the vctrl for the target is predicted from the band's last two probes (or the
    nominal slope scaled by the frequency, with one probe); a prediction outside RELOCK_RANGE is
    checked by a probe at the range's end, and only if the target lies beyond that end is the band
    moved: first to the one whose nominal frequency at VCTRL_MID is nearest target / factor (at
    least one code in the right direction), then code by code, BAND_MOVES at most, each new band
    probed at VCTRL_MID. A die that no band brings to the target is measured at the end of the
    range nearest it. Then the measured run, with secant steps while it is more than F_TOL_SEED
    off, SEED_RUNS measured runs at most.
    Returns dict(f_probe, band, vctrl, f, err, drift, runs, off_target)."""
    name = "seed%02d_%s" % (seed, tag)
    lo, hi = RELOCK_RANGE
    f0 = probe(c, folder, netlist_path, name + "_probe", band0, v0, target)
    factor = f0 / target
    band, pts, moves = band0, [(v0, f0)], 0

    def predict(pts):
        if len(pts) >= 2 and pts[-1][0] != pts[-2][0]:
            sl = (pts[-1][1] - pts[-2][1]) / (pts[-1][0] - pts[-2][0])
            if sl > 0:
                return pts[-1][0] + (target - pts[-1][1]) / sl, sl
        sl = slope0 * pts[-1][1] / target           # the gain scales about as the frequency
        return pts[-1][0] + (target - pts[-1][1]) / sl, sl

    v, slope = predict(pts)
    while not lo <= v <= hi:
        up = v > hi                               # too slow: a lower code is faster
        edge = hi if up else lo
        if all(abs(p[0] - edge) > 1e-9 for p in pts):
            fe = probe(c, folder, netlist_path, name + "_probe_b%02d_edge" % band, band, edge,
                       target)
            pts.append((edge, fe))
            if (fe >= target) == up:              # the target lies within this band's range
                v, slope = predict(pts)
                v = min(max(v, lo), hi)
                break
        if moves == BAND_MOVES:
            raise spice.SimulationError("%s: no band re-locks %.4f GHz within %d moves (%.4f GHz "
                                        "at the nominal point)" % (name, target / 1e9, moves,
                                                                   f0 / 1e9))
        want = band_search(c, folder, None, target / factor, cache) if moves == 0 else band
        if (up and want >= band) or (not up and want <= band):
            want = band - 1 if up else band + 1
        if not 0 <= want <= 15:
            # no band reaches the target: measured at the end of the range nearest it
            f, g = held_run(c, folder, netlist_path, name + "_edge", band, edge, target,
                            f_low=0.7)
            err, drift = measured(name, g, f)     # off target: its own period
            return {"f_probe": f0, "band": band, "vctrl": edge, "f": f, "err": err,
                    "drift": drift, "runs": 1, "off_target": True}
        band, moves = want, moves + 1
        fb = probe(c, folder, netlist_path, name + "_probe_b%02d" % band, band, VCTRL_MID, target)
        pts = [(VCTRL_MID, fb)]
        v, slope = predict(pts)
    for run in range(1, SEED_RUNS + 1):
        f, g = held_run(c, folder, netlist_path, name + ("_%d" % run if run > 1 else ""),
                        band, v, target)
        if abs(f / target - 1) <= F_TOL_SEED or run == SEED_RUNS:
            break
        pts.append((v, f))
        v, slope = predict(pts)
        v = min(max(v, VCTRL_LIMITS[0]), VCTRL_LIMITS[1])
    if abs(f / target - 1) > F_TOL_FAIL:
        raise spice.SimulationError("%s: %.4f GHz after %d runs in band %d, %.2f %% off the "
                                    "target" % (name, f / 1e9, run, band, 100 * (f / target - 1)))
    err, drift = measured(name, g, target)
    return {"f_probe": f0, "band": band, "vctrl": v, "f": f, "err": err, "drift": drift,
            "runs": run, "off_target": False}


def main():
    t_wall = time.time()
    c = spice.corner()
    folder = c["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    text = pathlib.Path(c["netlist"]).read_text()
    nominal_text, devs, _ = mismatched_netlist(text, None, c["vt_sigma"])
    nominal_path = folder / "cells_nominal.sp"
    nominal_path.write_text(nominal_text)
    seed_paths = {}
    with open(folder / "mismatch.csv", "w") as tab:
        tab.write("seed,cell,device,fins,delvtrand_v\n")
        for seed in range(1, SEEDS + 1):
            mtext, _, draw = mismatched_netlist(text, seed, c["vt_sigma"])
            p = folder / ("cells_seed%02d.sp" % seed)
            p.write_text(mtext)
            seed_paths[seed] = p
            for (cell, dev, _, fins), dv in zip(devs, draw):
                tab.write("%d,%s,%s,%d,%.6e\n" % (seed, cell, dev, fins, dv))
    print("devices_mismatched = %d" % len(devs))
    s_lo, s_hi = sigma_range(devs, c["vt_sigma"])
    print("vt_sigma_mv = %.2f" % (c["vt_sigma"] * 1e3))
    print("vt_sigma_per_fin_mv = %.2f" % (c["vt_sigma"] * 1e3))
    print("instance_sigma_min_mv = %.3f" % (s_lo * 1e3))
    print("instance_sigma_max_mv = %.3f" % (s_hi * 1e3))
    sys.stdout.flush()

    points = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        cache = BandCache(c, folder, nominal_path)
        futs = {tag: pool.submit(lock_point, c, folder, nominal_path, f, cache)
                for tag, f in TARGETS}
        for tag, f in TARGETS:
            points[tag] = futs[tag].result()

        def nominal(tag, target):
            band, v, slope = points[tag]
            fr, g = held_run(c, folder, nominal_path, "nom_%s" % tag, band, v, target)
            if abs(fr / target - 1) > F_TOL:
                v = v + (target - fr) / slope
                if not VCTRL_LIMITS[0] <= v <= VCTRL_LIMITS[1]:
                    raise spice.SimulationError("%s: vctrl %.4f V out of range" % (tag, v))
                fr, g = held_run(c, folder, nominal_path, "nom2_%s" % tag, band, v, target)
            if abs(fr / target - 1) > F_TOL_SEED:
                raise spice.SimulationError("%s: nominal run at %.4f GHz, %.2f %% off" % (
                    tag, fr / 1e9, 100 * (fr / target - 1)))
            err, drift = measured("nom_%s" % tag, g, target)
            return band, v, fr, err, drift

        nom = dict(zip([t for t, _ in TARGETS],
                       pool.map(lambda tf: nominal(*tf), TARGETS)))
        jobs = {}
        for tag, target in TARGETS:
            band, v = nom[tag][0], nom[tag][1]
            slope = points[tag][2]
            for seed in range(1, SEEDS + 1):
                jobs[(tag, seed)] = pool.submit(seed_run, c, folder, seed_paths[seed], tag, seed,
                                                band, v, slope, target, cache)
        res = {k: j.result() for k, j in jobs.items()}

    drift = max([r["drift"] for r in res.values()] + [nom[t][4] for t in nom])
    spread = max(abs(res[(tag, s)]["f_probe"] / nom[tag][2] - 1) for tag, _ in TARGETS
                 for s in range(1, SEEDS + 1))
    on = [(tag, f, s) for tag, f in TARGETS for s in range(1, SEEDS + 1)
          if not res[(tag, s)]["off_target"]]
    off = [(tag, f, s) for tag, f in TARGETS for s in range(1, SEEDS + 1)
           if res[(tag, s)]["off_target"]]
    f_err = max([abs(res[(tag, s)]["f"] / f - 1) for tag, f, s in on] + [0.0])
    f_off = max([abs(res[(tag, s)]["f"] / f - 1) for tag, f, s in off] + [0.0])
    moved = sum(1 for tag, _ in TARGETS for s in range(1, SEEDS + 1)
                if res[(tag, s)]["band"] != nom[tag][0])
    if f_err > F_TOL_FAIL:
        raise spice.SimulationError("a seed's re-tuned frequency is %.2f %% off its target" % (
            100 * f_err))
    per_freq = {}
    for tag, _ in TARGETS:
        per_freq[tag] = spacing.worst({s: res[(tag, s)]["err"] for s in range(1, SEEDS + 1)})
    (wtag, wseed), werr = spacing.worst({(tag, s): res[(tag, s)]["err"] for tag, _ in TARGETS
                                         for s in range(1, SEEDS + 1)})
    wpair = res[(wtag, wseed)]["err"].pair

    with open(folder / "spacing.csv", "w") as tab:
        tab.write("frequency,seed,f_probe_ghz,band,vctrl_v,f_ghz,error_deg,worst_pair,cycles,"
                  + ",".join("mean_s%d_deg" % k for k in range(8)) + "\n")
        for tag, _ in TARGETS:
            rows = [("nominal", nom[tag][2], nom[tag][0], nom[tag][1], nom[tag][2], nom[tag][3])]
            rows += [(str(s), r["f_probe"], r["band"], r["vctrl"], r["f"], r["err"])
                     for s, r in ((s, res[(tag, s)]) for s in range(1, SEEDS + 1))]
            for seed, fp, band, v, fr, err in rows:
                tab.write("%s,%s,%.5f,%d,%.5f,%.5f,%.4f,%d,%d,%s\n" % (
                    tag, seed, fp / 1e9, band, v, fr / 1e9, err.error_deg, err.pair, err.cycles,
                    ",".join("%.4f" % x for x in err.mean_deg)))

    print("source: transistors (schematic), %d mismatch seeds at each frequency" % SEEDS)
    for tag, _ in TARGETS:
        band, v, fr, err, _ = nom[tag]
        print("band_%s = %d" % (tag, band))
        print("vctrl_%s_v = %.4f" % (tag, v))
        print("f_%s_ghz = %.5f" % (tag, fr / 1e9))
        print("spacing_nominal_%s_deg = %.4f" % (tag, err.error_deg))
        print("spacing_error_%s_deg = %.4f" % (tag, per_freq[tag][1]))
    print("seeds = %d" % SEEDS)
    print("worst_seed = %d" % wseed)
    print("worst_pair = %d" % wpair)
    print("worst_freq_ghz = %.1f" % (dict(TARGETS)[wtag] / 1e9))
    print("f_seed_spread_pct = %.3f" % (100 * spread))
    print("f_seed_error_pct = %.3f" % (100 * f_err))
    print("seeds_band_moved = %d" % moved)
    print("seed_runs_off_target = %d" % len(off))
    print("f_off_target_pct = %.3f" % (100 * f_off))
    for tag, f, s in off:
        r = res[(tag, s)]
        print("seed %d at %.1f GHz reaches only %.4f GHz (band %d, vctrl %.2f V): measured "
              "there" % (s, f / 1e9, r["f"] / 1e9, r["band"], r["vctrl"]))
    print("seed_runs_measured = %d" % sum(r["runs"] for r in res.values()))
    print("settle_drift_deg = %.4f" % drift)
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_minutes = %.2f" % ((r.ru_utime + r.ru_stime) / 60))
    print("wall_minutes = %.2f" % ((time.time() - t_wall) / 60))
    print("spacing_error_deg = %.4f" % werr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, spacing.MeasurementError, measure.MeasurementError) as e:
        print("error: %s" % e)
        sys.exit(1)
