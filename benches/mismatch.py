#!/usr/bin/env python3
"""Bench `mismatch`: fixed-seed threshold mismatch where the lock point and the DTC gain trim rest
on matching: the charge pump (circuits/cp.sp), the bias cell that feeds it (circuits/bias.sp) and
the PFD with its early detector (circuits/pfd.sp). Schematic, one corner a run:
    signoff sim signoff/rudi.toml mismatch --corner tt

What is drawn, on which devices. Every transistor of the cells cp (94), bias (31) and pfd (27 of
its own and 2 x 11 in its two pfd_half instances, each instance drawn on its own: 49) carries an
instance parameter delvtrand (V), 174 devices a die (printed as devices_drawn). The reading is the one the project takes for
the specification's mismatch (the corner's vt_sigma, 20 mV): vt_sigma is the sigma of one fin, and
an instance of fins = nfin x nf x m (m of the X instances above it included) draws a Gaussian of
sigma vt_sigma / sqrt(fins) (Pelgrom's area law: the fins' offsets average; a longer gate is not
credited). In ngspice with the kit's OSDI BSIM-CMG model delvtrand lowers the threshold by its
value for both polarities (docs/notes/phases-delvtrand.md); the draws' signs are random. The
draws of seed S come from numpy's default_rng((S, crc32(cell name))), one stream a cell (so that
a device added to one cell moves no other cell's draws), in the order the devices stand in the
cell, an X instance's devices at its place (pfd: xu's, xd's, then its own). The same seed gives
the same die at every corner and in every deck. Drawn: the pump's sources, switches, trim segments,
balance amplifier, code gates, pon logic, steering gates and hold stack; the bias cell's
beta-multiplier core and its mirror outputs (mp5 feeds the pump: it scales up and down alike, so
it moves the pump's current and the loop's gain, not the up/down balance); the PFD's two flops,
its reset path, the mutual-exclusion element and the latch that make `early`, and mdq. Not drawn:
the bench's drivers and loads (benches/drivers.sp: src_inv, lg_drv, pfd_in_load, ib_sink), which
are not the IP, and the passive loop filter (no transistors).

The dies: the nominal one (no draw) and seeds 1..SEEDS, each a copy of the drawn cells under its
own names in one netlist file (mm_cells.sp). The DC run holds all nine dies side by side, each
with its own sources, drivers and loads. The early runs take one die each, EARLY_WORKERS at a
time: nine dies in one transient took 1.6 times the CPU of the nine apart (174 s against about
9 x 12 s for the same eight cycles, tt), as every die's Newton iterations and step cuts then go
to all of them, and the nominal die's threshold moved by 0.27 ps against its own deck.

Decks (plain ngspice, the corner's header, the signoff netlist of the cells and benches/drivers.sp
as the other benches include them):
  mm_dc_cK     the pump currents at code K (the codes the logic drives, model/ctrl.py's
               ICP_BY_NINT through model/rows.py icp_for): a DC sweep of vctrl over CP_VCTRL_V
               (the model bench's grid, 0.15..0.55 V) held by a source (as the blocks bench's
               pump_currents and balanced_pumps); each die has three copies of its pump, each
               with its own copy of its bias cell (the same draw: one die), one with up = 1,
               one with dn = 1 and one idle, their logic ports en, hold, ic0, ic1 and the
               balance trim bal0..bal5 (at its mid code 32: every figure is before any trim)
               through lg_drv; the up copy's pmos gate pb and the up and dn copies' joined node
               xj are held at the idle copy's (the pump's balance loop sets them while idle,
               and its capacitors hold them through a pulse). i_up is the current that up = 1
               sources into vctrl, i_dn the current dn = 1 sinks out of it.
  mm_early_TAG_R  the early threshold and the lock point: each die's PFD (ref and fb from sources
               through 500 ohm into two src_inv stages, the same on both inputs) drives its pump
               (the loop's code, its own bias cell) into its own loop filter (vctrl preset to
               LOCK_VCTRL_V, the middle of the loop's range), `early` loaded by pfd_in_load. One
               pulse on ref and fb together (PFD_RESET_T, 1.0 to 1.5 ns, before the bias is up) resets
               the PFD's power-up state (pfd_idle_check fails a run whose up or dn is high before
               the first edge). After
               EARLY_START cycle(s) at zero advance each cycle gives fb one advance (fb before
               ref); each die has its own fb source, so that each narrows on its own threshold.
               A die's reads of all runs are pooled. Run 0 tries EARLY_SCANS[0] advances evenly
               over EARLY_SPAN (ends included); each later run EARLY_SCANS[1] advances strictly
               inside the die's bracket (the highest advance that read 0 and the lowest that read
               1), or over the zone where the reads overlap and a tenth of it either side (near a
               tie the mutual-exclusion element reads either way; a zone wider than
               EARLY_MIXED_MAX fails the bench), or, for a die whose early has not flipped yet,
               beyond its reads on the side that did not flip, EARLY_WIDEN times their span
               (advances()); the order of a run's advances is shuffled with a fixed seed.
               EARLY_RUNS runs when a die has flipped, EARLY_MAX_RUNS at most: with 6 and 4
               the bracket is 2.4 ps after run 0 and 0.48 ps after run 1.
               From each cycle: the advance at the pins (ref's minus fb's mid-supply crossing),
               early at the falling ref edge (as the logic takes it), the charge into the filter
               over the cycle (the current through the pump's output, a quarter period before
               the edge to three quarters after) and the up and dn pulse widths at mid-supply.
               threshold: the middle of the bracket (the blocks bench's early_threshold reading);
               pfd offset: up width - dn width at zero advance (a line over the reads within
               LOCK_FIT_S of it), the PFD's own up/down offset at its outputs (+: up pulses longer
               than the phase error says); lock: the advance where the charge a cycle is zero,
               from a line fitted to the charges on the lock's side of the kink, the advance
               where the up and dn pulses are equally wide (equal_width_advance: the zero of the
               pfd offset's line, about plus the PFD offset, as up width - dn width falls one to
               one with the advance) (slope -i_dn where fb leads, -i_up where it lags), extended when a
               die's up/down mismatch puts its lock beyond the reads (lock_advance); cycles
               before LOCK_FIRST_CYCLE are left out of the lock fit, and a fit read further than
               LOCK_RESIDUAL_MAX from its line (a pump not settled) fails the bench. When run 0's reads do not hold the lock with 3
               reads on its side of the kink, each later run ends with two cycles at the lock the
               reads place, +- LOCK_PAD_S (lock_points), inside the fit's cycles.
               early_minus_lock = threshold - lock (both as fb advances), the offset the sign-LMS
               reads (the blocks bench's early_minus_lock_ps).
  mm_settle_TAG  each die's settling from the supply's ramp, which sets the early runs' first edge:
               the die's bias cell and pump idle (up = dn = 0 through lg_drv, en high, the
               loop's code) into its own filter preset to LOCK_VCTRL_V, as an early run starts,
               to SETTLE_STOP; the die's settle time is the last time its pb lies further than
               SETTLE_PB_TOL, or its xj - vctrl further than SETTLE_XJ_TOL, from the DC deck's idle
               copy at LOCK_VCTRL_V (mm_dc_cK's v(xciTAG.pb), v(xciTAG.xj) - vx); its bias start
               the last time its bias current lies BIAS_START_TOL from its final level. The first
               edge of every early run (first_edge_ns) is the latest die's settle time plus
               START_PAD, rounded up to a whole ns (settle_start; more than SETTLE_MAX_T0 fails the
               bench), and each early run checks its die over the SETTLE_PAD before that edge
               against the same levels and tolerances (settle_check: a die not settled fails the
               bench). With the first edge at 24 ns (before) pb lay 3.4 to 6.1 mV and xj about
               10 mV from their levels there and the lock fits' largest residual was 0.066 fC
               (the note "Mismatch bench: early runs before the pump had settled").
  mm_trim_bBB  the up current of every die at trim code BB (the up and idle copies at that code,
               pb and xj of the up copy held at the idle copy's, vctrl at LOCK_VCTRL_V): the mid
               code, the codes with one bit changed from it (TRIM_PROBES) and the check codes
               TRIM_CHECKS. From them each die's trim segments' shares (segment_shares) and the up
               current at any code (trim_ratio), checked at TRIM_CHECKS (within TRIM_MODEL_TOL of
               the die's measured current, or the bench fails).
  The calibration (calibrate_die): on each die, the lock point at trim code b moves by
               (i_up(b) / i_up(32) - 1) i_up(32) w_up / |slope| (the lock fit's slope, the up
               pulse's width at the lock from its reads), and the calibration's rule (rtl/rudi_bal.sv,
               model/ctrl.py: step bal by the sign of a window's count of early, one way, and end
               at the first window whose sign reverses, or at a tie) walks from the mid code with
               early a step of lock - threshold, no noise (cal_walk). The rule ends on the code
               past the threshold; with noise its windows may end it on either of the two codes
               either side, and the figure takes the farther of them. Beyond the trim's reach it
               ends at 0 or 63 (cal_end). The distance early - lock at that
               code is printed in ps and in the die's own DTC LSB (its full scale from mm_dtc_TAG
               / 255): worst_early_lock_cal_lsb (row mm_early_lock_after_cal).
The transients: trap, the supply ramped 0 -> vdd over 0.8 ns, breakpoints after each cycle's
rising source edges as FINE_SEGMENTS gives (on one grid from each ref edge), every MID_STEP over
MID_SPAN after the falling ones, every START_STEP over the supply's ramp (to START_BP_END), MAX_STEP
between (every START2_STEP from START_BP_END over the bias cell's start, to the latest die's bias
start in the settle runs + SETTLE_PAD, start_breakpoints_end_ns; the settle runs take them over
their whole span). The first edge at first_edge_ns (40 ns at tt), after every die has settled.
(The figures that follow were taken with the first edge at 24 ns.) On the
nominal die alone at tt, 2 ps corners from 5 to 100 ps (one start cycle, an 80 ps step) gave an
early threshold of -0.775 ps and a lock advance of -0.648 ps, against -0.768 and -0.672 with the
blocks bench's span (-20..120 ps at 1 ps), a 40 ps step and two start cycles, and -0.737 and
-0.682 with 3 ps corners (which took more CPU, not less); the blocks bench's own search gives
-0.784 ps (model/params/tt.json). Reads within about 0.3 ps of a tie are not repeatable between
runs that place their advances differently (the nominal die's bracket was -1.0..-0.5 ps in one
search and -0.69..-0.34 ps in another), which bounds the threshold's resolution; the draws'
shifts are read against the nominal die of the same search.

Figures printed (name = number; schematic; the unit in each name; the project's own figures, no
row of the specification reads them):
  sigma_per_fin_mv, sigma_min_mv, sigma_max_mv (the smallest and largest instance sigma),
  devices_drawn, seeds, early_runs (the most runs a die took), lock_vctrl_v, pump_code
  For the nominal die (nom_) and each seed (s1_ .. s8_): i_up_ua, i_dn_ua at LOCK_VCTRL_V and the
  loop's code, updn_pct there (100 (up - dn) / their mean), updn_range_pct (the largest |.| over
  0.20..0.50 V, with its sign), early_threshold_ps (fb advance where early flips),
  lock_ps (the lock point as fb - ref, as the blocks bench's pfd_lock_ps), early_minus_lock_ps,
  pfd_offset_ps, early_resolution_ps (the width of the last bracket).
  The worst over the seeds (largest |value|): worst_updn_pct and worst_updn_seed,
  worst_updn_range_pct, worst_icp_change_pct (the die's mean of up and dn against the nominal
  die's), worst_early_minus_lock_ps and its seed, worst_early_shift_ps (early_minus_lock against
  the nominal die's) and its seed, worst_threshold_shift_ps, worst_pfd_offset_ps.
  The spread over the seeds against the nominal die (spread: the rms of seed - nominal, and the
  largest |seed - nominal| with its seed): sigma_threshold_ps, worst_threshold_ps and its seed,
  sigma_pfd_offset_ps, worst_pfd_offset_shift_ps and its seed; nom_early_minus_balance_ps,
  sigma_ and worst_early_minus_balance_ps: early's threshold - the advance where up and dn are
  equally wide (balance_s, about plus the PFD offset) (the PFD's own share of early - lock, without the pump's mismatch).
  The bias cell and the DTC on the same dies (the rows mm_bias_spread and mm_dtc_full_scale):
  mm_bias_dc, one DC run of every die's bias cell (bias_TAG of mm_cells.sp, en at vdd), each
  output into ib_sink; mm_dtc_TAG, one run a die of the DTC bench's deck (benches/dtc.py
  run_codes: one warm-up trigger, then codes 0 and 255 at 4.0 GHz, clk and div through their
  source impedances, the code through lg_drv1), its ib from the die's bias cell, with the die's
  draws on the bias cell and on the DTC's input mirror mid1..mid12, mim1..mim12 (DTC_DRAWN; the
  same draws as a whole-cell draw gives them; mm_dtc_cells.sp). Printed: TAG_bias_cp_ua,
  TAG_bias_dtc_ua, TAG_bias_vco_ua; bias_spread_cp_pct, bias_spread_dtc_pct, bias_spread_vco_pct
  (the largest |change| from the nominal die's over the seeds, its sign kept) and their seeds
  (bias_spread_*_seed); bias_spread_pct, the largest |change| of any output; TAG_dtc_full_scale_ps,
  dtc_full_scale_ps (the smallest over the seeds) and its seed, dtc_full_scale_nom_ps (nominal
  die); bias_dtc_cpu_minutes (their ngspice CPU).
  Settling (settle_figures): first_edge_ns, start_breakpoints_end_ns, TAG_settle_ns,
  TAG_bias_start_ns, worst_settle_ns and its seed (0: the nominal die), settle_pb_mv and
  settle_xj_mv (the largest deviations any early run saw before its first edge), TAG_lock_residual_fc
  and worst_lock_residual_fc (the lock fits' largest residual; LOCK_RESIDUAL_MAX fails).
  Calibration (cal_figures): TAG_cal_code, TAG_cal_reach_end (1: the rule left the trim's reach),
  TAG_early_minus_lock_cal_ps and _lsb, TAG_dtc_lsb_ps, TAG_cal_step_ps (the lock's move a code
  near the mid code), TAG_trim_model_err_pct; worst_early_lock_cal_lsb and its seed,
  worst_early_lock_cal_ps and its seed, cal_reach_ends (seeds that ended at 0 or 63).
  cpu_minutes (the ngspice CPU of the bench's runs), bench_minutes (wall).
  A note compares the nominal die with the committed parameter file model/params/CORNER.json
  (the model bench's figures; a note only).
Exits non-zero when a run fails (spice.run reads the log), a result file is missing or garbled, a
figure can't be measured, or early does not flip.
"""
import json
import math
import pathlib
import re
import sys
import time
import zlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
# this script's own folder first on the path would make `model` benches/model.py: the project root
# goes first (as benches/model.py does)
sys.path[:] = [str(ROOT)] + [x for x in sys.path if pathlib.Path(x or ".").resolve() !=
                             ROOT / "benches"]
from benches import spice  # noqa: E402

DRIVERS = ROOT / "benches" / "drivers.sp"
DC_OPTIONS = "rshunt=1e10"     # as the blocks bench's pump DC decks (benches/blocks.py DC_OPTIONS)
BAL_MID = 32                   # the pump's balance trim at its mid code (the nominal balance):
BAL_BITS = 6                   # every figure here is before any trim
SEEDS = tuple(range(1, 9))
DRAWN_CELLS = ("bias", "cp", "pfd")        # pfd_half is drawn through pfd's two instances
CP_VCTRL_V = tuple(round(0.15 + 0.025 * k, 4) for k in range(17))   # the model bench's grid
LOCK_VCTRL_V = 0.375           # the middle of the loop's vctrl range (benches/vco.py VLO..VHI)
RANGE_VCTRL_V = (0.2, 0.5)     # the blocks bench's LOOP_VCTRL: the up/down balance judged over it
LOOP_CODES_DEFAULT = (1,)      # the loop's code when the logic's mirror can't be read
# The first reference edge of the early runs is not a constant: settle_start() takes it from the
# settle deck (mm_settle), the drawn dies idle from the supply's ramp, as the last time any die's
# pb or xj - vctrl lies further than SETTLE_PB_TOL / SETTLE_XJ_TOL from its level in the DC
# deck's idle copy, plus START_PAD, rounded up to SETTLE_ROUND; each early run checks again at
# its first edge (settle_check) and fails on a die that is not settled there.
SETTLE_STOP = 52e-9            # the settle decks' end
SETTLE_PB_TOL = 1.0e-3         # V. At tt with the first edge at 24 ns the dies' charge a cycle
SETTLE_XJ_TOL = 2.0e-3         # came within 0.02 fC of its settled level from 32 to 36 ns, where
                               # the settle deck puts pb 1.9 to 0.9 mV and xj - vctrl 3.9 to
                               # 1.7 mV from their DC levels (tt, every die alike)
SETTLE_PAD = 2e-9              # the span before the first edge that settle_check reads
START_PAD = 4e-9               # the first edge this long after the latest settle time: an early
                               # deck settles a little later than the die's settle deck (at ss_hot
                               # with the first edge 2 ns after the latest settle time, 28.0 ns,
                               # die s1's early run read pb 1.021 mV from its level at 28 to 30 ns
                               # against the 1.00 mV tolerance, with the bias cell of
                               # circuits/bias.sp), so the check's span starts 2 ns after it
SETTLE_ROUND = 1e-9
SETTLE_MAX_T0 = 50e-9          # a die that needs a later start fails the bench
BIAS_START_TOL = 0.02          # a die's bias start: the last time its bias current into the
                               # pump lies this fraction from its level over the settle deck's
                               # last BIAS_FINAL_SPAN (as the blocks bench's bias_start_ns)
BIAS_FINAL_SPAN = 4e-9
START_BP_END = 2e-9            # breakpoints every START_STEP up to here (the supply's ramp)
START2_STEP = 40e-12           # then every START2_STEP up to START2 (the dies' latest bias start
                               # in the settle decks + SETTLE_PAD), over the bias cell's start (10
                               # to 17 ns from the supply ramp, circuits/bias.sp): with 80 ps
                               # steps there seed 6's run at ff_cold stopped at 15.95 ns with
                               # "timestep too small" (docs/notes/bias-mismatch.md)
SUPPLY_RAMP = 0.8e-9
PFD_RESET_T = (1.0e-9, 1.5e-9)  # one pulse (rise, fall) on ref and every die's fb together after the supply's
                               # ramp, long before the bias is up: the PFD's flops power up in
                               # either state (at ff_cold seed 1's held dn high, and its pump
                               # pulled vctrl from 0.375 to 0.251 V and pb to 0.734 V by its
                               # first edge at 39 ns); the pair resets them while the pump has no
                               # current yet. early_die fails a run whose up or dn is high over
                               # the SETTLE_PAD before the first edge. Both edges inside the
                               # START_STEP breakpoints, with FINE_SEGMENTS' and MID_STEP's after
                               # them (a fall at 3.5 ns on the 40 ps grid stopped the nominal die
                               # at ss_hot and ff_cold with "timestep too small").
EDGE = 15e-12
EARLY_START = 1
EARLY_SCANS = (6, 4)           # advances a die in run 0, and in each later run
EARLY_RUNS = 2
EARLY_MAX_RUNS = 4
EARLY_SPAN = (-6e-12, 6e-12)
EARLY_WIDEN = 3.0
EARLY_MIXED_MAX = 2e-12
LOCK_FIT_S = 4e-12
LOCK_MARGIN_S = 0.2e-12
LOCK_RESIDUAL_MAX = 0.08e-15   # a fit read further than this from the line fails the bench
LOCK_PAD_S = 1.5e-12           # the lock points of a later run lie this far either side of the
                               # lock placed by the reads before it (lock_points)
LOCK_FIRST_CYCLE = 2           # the first cycle of a run whose charge the lock fit takes (cycle
                               # 1, the first measured one, is left out as the one nearest the
                               # start)
MAX_STEP = "80p"
# (start, end, step) after each cycle's rising source edges: 2 ps corners through the decision
# (the pins cross about 17 ps after their source's edge at tt, early settles by about 57 ps),
# 4 ps corners over the pulses' ends and the pump's switching off (its current ends by about
# 100 ps at tt; at ss_hot a segment ending at 100 ps left the step to grow while the nodes still
# moved, and the nominal die's run stopped with "timestep too small" 120 ps after the edge)
FINE_SEGMENTS = ((5e-12, 60e-12, 2e-12), (60e-12, 160e-12, 4e-12))
MID_STEP = 4e-12             # at the falling edges (as the blocks bench's pfd_pulse)
MID_SPAN = (0.0, 60e-12)
START_STEP = 10e-12
EARLY_WORKERS = 2              # dies searched at once (one ngspice run each)
ORDER_SEED = 7                 # the shuffled order of the advances in a run


class Fail(Exception):
    pass


# ---------------------------------------------------------------------------------------------
# the netlist: subcircuits, instances, fins, draws
# ---------------------------------------------------------------------------------------------


def run_cpu_s(folder):
    """The ngspice CPU seconds of this bench's runs in FOLDER: every mm_*.log beside its .sp
    (the log of a run that spice.run took; a failed attempt's log, NAME.opK.log, has no deck
    of its name and its CPU is in the taken run's log)."""
    return sum(spice.cpu_seconds(lg.read_text(errors="replace"))
               for lg in pathlib.Path(folder).glob("mm_*.log") if lg.with_suffix(".sp").exists())

def _statements(lines):
    """[(first line index, last line index, joined text)] with '+' continuations joined."""
    out = []
    i = 0
    while i < len(lines):
        j = i
        text = lines[i]
        while j + 1 < len(lines) and lines[j + 1].lstrip().startswith("+"):
            j += 1
            text += " " + lines[j].lstrip()[1:]
        out.append((i, j, text))
        i = j + 1
    return out


def subckts(text):
    """{name (lower case): {"ports": [...], "body": [statement text, ...]}} of every .subckt."""
    out = {}
    cur = None
    for _, _, st in _statements(text.splitlines()):
        f = st.split()
        if not f:
            continue
        w = f[0].lower()
        if w == ".subckt":
            if len(f) < 2:
                raise spice.SimulationError("a .subckt line without a name: %r" % st)
            cur = f[1].lower()
            if cur in out:
                raise spice.SimulationError("subckt %s defined twice" % cur)
            out[cur] = {"ports": f[2:], "body": []}
        elif w == ".ends":
            cur = None
        elif cur is not None:
            out[cur]["body"].append(st)
    return out


def _params(fields):
    """{key: value text} of the key=value fields of an instance statement (lower-case keys)."""
    out = {}
    for x in fields:
        if "=" in x:
            k, v = x.split("=", 1)
            out[k.strip().lower()] = v.strip()
    return out


def _count(params, key, where):
    """A device count parameter (nfin, nf, m): 1 when absent, else a positive whole number."""
    if key not in params:
        return 1
    try:
        v = spice.spice_number(params[key])
    except ValueError:
        raise spice.SimulationError("%s: %s=%r is not a number" % (where, key, params[key]))
    if not (v >= 1 and abs(v - round(v)) < 1e-9):
        raise spice.SimulationError("%s: %s=%r is not a positive whole number" % (
            where, key, params[key]))
    return int(round(v))


def is_transistor(statement):
    """A kit transistor: an OSDI instance (N prefix, as signoff writes the cells) or an M line."""
    s = statement.lstrip()
    return s[:1] in ("N", "n", "M", "m")


def devices(text, cell, _mult=1, _path="", _cells=None):
    """Every transistor of subcircuit CELL with its instances' devices at their places:
    [{"path": "xu.Nmp1", "name": ..., "model": ..., "nfin", "nf", "m", "fins"}], fins =
    nfin x nf x m x the m of every X instance above. Raises SimulationError for a missing cell
    or a garbled count."""
    cells = subckts(text) if _cells is None else _cells
    key = cell.lower()
    if key not in cells:
        raise spice.SimulationError("no subckt %s in the netlist" % cell)
    out = []
    for st in cells[key]["body"]:
        f = st.split()
        if not f or f[0].startswith("*"):
            continue
        name = f[0]
        if is_transistor(st):
            pos = [x for x in f[1:] if "=" not in x]
            if len(pos) < 5:
                raise spice.SimulationError("%s: a transistor needs 4 nodes and a model: %r" % (
                    cell, st))
            p = _params(f[1:])
            where = "%s %s" % (cell, name)
            nfin, nf, m = (_count(p, k, where) for k in ("nfin", "nf", "m"))
            out.append({"path": _path + name, "name": name, "model": pos[4], "nfin": nfin,
                        "nf": nf, "m": m, "fins": nfin * nf * m * _mult})
        elif name[:1] in ("x", "X"):
            pos = [x for x in f[1:] if "=" not in x]
            sub = pos[-1].lower() if pos else ""
            if sub in cells:
                m = _count(_params(f[1:]), "m", "%s %s" % (cell, name))
                out += devices(text, sub, _mult * m, _path + name + ".", cells)
    return out


def cell_seed(seed, cell):
    """The seed sequence entropy of a cell's draws: (seed, crc32 of the cell's name)."""
    return (int(seed), zlib.crc32(cell.lower().encode()))


def draw(devs, seed, vt_sigma, cell):
    """delvtrand (V) of each device of DEVS (devices()): Gaussian, sigma vt_sigma / sqrt(fins),
    from numpy's default_rng(cell_seed(seed, cell)), in the devices' order."""
    if not vt_sigma > 0:
        raise ValueError("vt_sigma must be positive, not %r" % (vt_sigma,))
    fins = np.array([d["fins"] for d in devs], dtype=float)
    if np.any(fins < 1):
        raise ValueError("a device with no fins")
    z = np.random.default_rng(cell_seed(seed, cell)).standard_normal(len(devs))
    return z * vt_sigma / np.sqrt(fins)


def sigma_summary(text, vt_sigma, cells=DRAWN_CELLS):
    """(per-fin sigma, smallest instance sigma, largest, device count) over CELLS."""
    devs = [d for c in cells for d in devices(text, c)]
    if not devs:
        raise spice.SimulationError("no transistors in %s" % (cells,))
    s = [vt_sigma / math.sqrt(d["fins"]) for d in devs]
    return vt_sigma, min(s), max(s), len(devs)


def die_cells(text, seed, vt_sigma, tag, cells=DRAWN_CELLS):
    """The netlist text of one die: every cell of CELLS (and every subckt below them, one copy an
    instance) under the name NAME_TAG, each transistor with delvtrand appended (seed None: the
    nominal die, no delvtrand). Returns (text, {path: delvtrand})."""
    allc = subckts(text)
    out_lines = []
    values = {}

    def emit(cell, newname, dv_iter, path):
        body = []
        for st in allc[cell]["body"]:
            f = st.split()
            if not f:
                continue
            if is_transistor(st) and not f[0].startswith("*"):
                dv = next(dv_iter)
                if "delvtrand" in st.lower():
                    raise spice.SimulationError("%s %s already carries delvtrand" % (cell, f[0]))
                values[path + f[0]] = dv
                body.append(st if seed is None else st + " delvtrand=%.6e" % dv)
            elif f[0][:1] in ("x", "X"):
                pos = [x for x in f[1:] if "=" not in x]
                sub = pos[-1].lower() if pos else ""
                if sub in allc:
                    child = "%s_%s" % (newname, f[0].lower())
                    emit(sub, child, dv_iter, path + f[0] + ".")
                    k = len(f) - 1 - f[::-1].index(pos[-1])
                    f[k] = child
                    body.append(" ".join(f))
                else:
                    body.append(st)
            else:
                body.append(st)
        out_lines.append(".subckt %s %s" % (newname, " ".join(allc[cell]["ports"])))
        out_lines.extend(body)
        out_lines.append(".ends %s" % newname)
        out_lines.append("")

    for cell in cells:
        devs = devices(text, cell, _cells=allc)
        dv = np.zeros(len(devs)) if seed is None else draw(devs, seed, vt_sigma, cell)
        it = iter(dv)
        emit(cell.lower(), "%s_%s" % (cell.lower(), tag), it, cell.lower() + ".")
        if next(it, None) is not None:
            raise AssertionError("draws left over in %s" % cell)
    return "\n".join(out_lines) + "\n", values


def dies(seeds):
    """[(tag, seed)]: the nominal die first, then each seed."""
    return [("nom", None)] + [("s%d" % s, int(s)) for s in seeds]


def write_cells(text, seeds, vt_sigma, folder):
    """mm_cells.sp in FOLDER: every die's cells; returns its path."""
    parts = ["* dies of bench mismatch: the nominal cells and one drawn copy a seed "
             "(benches/mismatch.py)"]
    for tag, seed in dies(seeds):
        t, _ = die_cells(text, seed, vt_sigma, tag)
        parts.append("* die %s (seed %s)\n%s" % (tag, seed, t))
    path = pathlib.Path(folder) / "mm_cells.sp"
    path.write_text("\n".join(parts))
    return path


# ---------------------------------------------------------------------------------------------
# result files
# ---------------------------------------------------------------------------------------------

def read_table(path, need):
    """A wrdata file written with wr_singlescale and wr_vecnames: {name: column}, the first
    column under "time" or the sweep's name as "x". Raises SimulationError when the file is
    missing, garbled, short, not finite, or lacks a vector of NEED."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise spice.SimulationError("%s: %s" % (path.name, e))
    if len(lines) < 3:
        raise spice.SimulationError("%s: %d lines" % (path.name, len(lines)))
    names = [x.lower() for x in lines[0].split()]
    try:
        a = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as e:
        raise spice.SimulationError("%s: garbled: %s" % (path.name, e))
    if a.ndim != 2 or a.shape[1] != len(names) or a.shape[0] < 2:
        raise spice.SimulationError("%s: shape %s against %d names" % (path.name, a.shape,
                                                                       len(names)))
    if not np.all(np.isfinite(a)):
        raise spice.SimulationError("%s: values not finite" % path.name)
    cols = {"x": a[:, 0]}
    for k, n in enumerate(names[1:], 1):
        cols[n] = a[:, k]
    missing = [n for n in need if n.lower() not in cols]
    if missing:
        raise spice.SimulationError("%s: no vector %s" % (path.name, ", ".join(missing)))
    return cols


# ---------------------------------------------------------------------------------------------
# deck pieces
# ---------------------------------------------------------------------------------------------

def _head(c, netlist_path, cells_path, title):
    return ("* %s, corner %s (benches/mismatch.py)\n.include %s\n.include %s\n.include %s\n"
            ".include %s\n" % (title, c["name"], c["header"], netlist_path, DRIVERS, cells_path))


def _logic(name, node, level):
    """A logic level as the logic drives it: a source into lg_drv (benches/drivers.sp)."""
    return "v%s %s_s 0 %s\nx%s vdd 0 %s_s %s lg_drv\n" % (name, name, level, name, name, node)


def _lv(bit):
    return "{vdd}" if bit else "0"


def _code_logic(code, bal=BAL_MID):
    if not 0 <= int(code) <= 3:
        raise ValueError("pump code %r" % (code,))
    if not 0 <= int(bal) < 1 << BAL_BITS:
        raise ValueError("balance trim code %r" % (bal,))
    code = int(code)
    return (_logic("en", "en", "{vdd}") + _logic("hold", "hold", "0") +
            _logic("ic0", "ic0", _lv(code & 1)) + _logic("ic1", "ic1", _lv(code >> 1)) +
            "".join(_logic("bal%d" % k, "bal%d" % k, _lv((int(bal) >> k) & 1))
                    for k in range(BAL_BITS)))


BAL_PORTS = " ".join("bal%d" % k for k in range(BAL_BITS))


def dc_deck(c, netlist_path, cells_path, seeds, code, vctrls=CP_VCTRL_V, bal=BAL_MID,
            sides="udi", name=None):
    """(name, deck) of the DC sweep of vctrl over VCTRLS: every die's copies SIDES (u: up = 1,
    d: dn = 1, i: idle; i always), each with its own bias cell, at pump code CODE and trim code
    BAL (the idle copy at the same trim code: its balance loop sets pb for it)."""
    name = name or "mm_dc_c%d" % code
    lo, hi = min(vctrls), max(vctrls)
    step = round(vctrls[1] - vctrls[0], 6)
    b = [_head(c, netlist_path, cells_path, name), ".option method=trap %s" % DC_OPTIONS,
         "vs vdd 0 {vdd}", "vhi hi 0 {vdd}", _code_logic(code, bal)]
    vecs = []
    for tag, _ in dies(seeds):
        # u: up = 1, d: dn = 1, i: idle; u's pmos gate pb is held at the idle pump's (as the
        # blocks bench's balanced_pumps: the balance amplifier sets pb while idle)
        for side, ports in (("u", "hi 0 0 hi"), ("d", "0 hi hi 0"), ("i", "0 hi 0 hi")):
            if side not in sides + "i":
                continue
            t = side + tag
            b += ["xb%s vdd 0 vdd ib%s ibd%s ibv%s bias_%s" % (t, t, t, t, tag),
                  "xsd%s ibd%s 0 ib_sink" % (t, t), "xsv%s ibv%s 0 ib_sink" % (t, t),
                  "xc%s vdd 0 %s en hold ic0 ic1 %s ib%s o%s cp_%s" % (t, ports, BAL_PORTS, t, t,
                                                                      tag),
                  "vm%s o%s vx 0" % (t, t)]
            if side != "i":
                vecs.append("i(vm%s)" % t)
            else:
                vecs += ["v(xc%s.pb)" % t, "v(xc%s.xj)" % t]
        if "u" in sides:
            b.append("epb%s xcu%s.pb 0 xci%s.pb 0 1\nexu%s xcu%s.xj 0 xci%s.xj 0 1" % (
                (tag,) * 6))
        if "d" in sides:
            b.append("exd%s xcd%s.xj 0 xci%s.xj 0 1" % ((tag,) * 3))
    b += ["vx vx 0 0.35", ".dc vx %.6f %.6f %.6f" % (lo, hi + 1e-6, step),
          ".control", "set wr_singlescale", "set wr_vecnames", "run",
          "wrdata %s.txt %s" % (name, " ".join(vecs)), ".endc", ".end", ""]
    return name, "\n".join(b)


def pump_currents(c, netlist_path, cells_path, folder, seeds, code, vctrls=CP_VCTRL_V,
                  levels_at=None):
    """{tag: (i_up, i_dn)} in A at each of vctrls, every die, pump code CODE (one DC run); with
    LEVELS_AT (V, a point of vctrls) also {tag: (pb, xj - vctrl)} of the idle copies there
    (idle_levels), as a pair."""
    name, deck = dc_deck(c, netlist_path, cells_path, seeds, code, vctrls)
    spice.run(folder, name, deck)
    tags = [t for t, _ in dies(seeds)]
    cols = read_table(pathlib.Path(folder) / (name + ".txt"),
                      ["i(vmu%s)" % t for t in tags] + ["i(vmd%s)" % t for t in tags])
    cur = currents_from_table(cols, tags, vctrls, name)
    if levels_at is None:
        return cur
    return cur, idle_levels(cols, tags, levels_at, name)


def currents_from_table(cols, tags, vctrls, name="dc"):
    """{tag: (i_up list, i_dn list)} from a DC table: i(vmuTAG) is what the up pump pushes out of
    its vctrl port, -i(vmdTAG) what the dn pump pulls into its own; the sweep must hold vctrls."""
    vs = cols["x"]
    out = {}
    for v in vctrls:
        if np.min(np.abs(vs - v)) > 1e-6:
            raise spice.SimulationError("%s: the sweep has no point at %g V" % (name, v))
    idx = [int(np.argmin(np.abs(vs - v))) for v in vctrls]
    for t in tags:
        iu = cols["i(vmu%s)" % t][idx]
        idn = -cols["i(vmd%s)" % t][idx]
        if np.any(iu <= 0) or np.any(idn <= 0):
            raise spice.SimulationError("%s: a pump current of die %s is not of the right sign"
                                        % (name, t))
        out[t] = ([float(x) for x in iu], [float(x) for x in idn])
    return out


def _clock_pwl(edges, tref, reset=None):
    """A PWL square wave rising at each of EDGES (s) and falling half a period later, after one
    pulse RESET = (rise, fall) (s) before them when given."""
    pts = ["0 0"]
    if reset is not None:
        r, f = reset
        if not (0 < r < f and (not edges or f + EDGE < edges[0])):
            raise ValueError("reset pulse %r before edges from %r" % (reset, edges[:1]))
        pts.append("%.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0" % (r, r + EDGE, f, f + EDGE))
    for t in edges:
        pts.append("%.6e 0 %.6e {vdd}" % (t, t + EDGE))
        tf = t + 0.5 * tref
        pts.append("%.6e {vdd} %.6e 0" % (tf, tf + EDGE))
    return "pwl(%s)" % " ".join(pts)


def breakpoints(ref_edges, fb_edge_sets, tref, tstop, t0=None, start2_end=None):
    """Times (s) of the breakpoints that set the step: for each (start, end, step) of
    FINE_SEGMENTS, every step from the earliest rising edge of the cycle (ref's or any die's fb)
    + start to the latest + end, on one grid from each ref edge; every MID_STEP over MID_SPAN
    after the falling edges; every START_STEP up to START_BP_END, every START2_STEP from there to
    START2_END or T0 (the first edge; ref_edges[0] when None), whichever comes first."""
    if t0 is None:
        t0 = ref_edges[0]
    end2 = t0 if start2_end is None else min(t0, start2_end)
    pts = set()
    fs = 1e-15
    for k, tr in enumerate(ref_edges):
        fbs = [e[k] for e in fb_edge_sets]
        for start, end, step in FINE_SEGMENTS:
            lo = min([tr] + fbs) + start
            hi = max([tr] + fbs) + end
            n0 = math.floor((lo - tr) / step + 1e-9)
            n1 = math.ceil((hi - tr) / step - 1e-9)
            pts.update(int(round((tr + n * step) / fs)) for n in range(n0, n1 + 1))
        if MID_STEP:
            flo = min([tr] + fbs) + 0.5 * tref + MID_SPAN[0]
            fhi = max([tr] + fbs) + 0.5 * tref + MID_SPAN[1]
            pts.update(int(round(t / fs)) for t in np.arange(flo, fhi, MID_STEP))
    pts.update(int(round(t / fs)) for t in np.arange(START_STEP, min(t0, START_BP_END),
                                                       START_STEP))
    pts.update(int(round(t / fs)) for t in np.arange(START_BP_END, end2, START2_STEP))
    return sorted(p * fs for p in pts if 0 < p < tstop / fs)


def early_deck(c, netlist_path, cells_path, name, tags, advances, code, t0, start2_end=None):
    """One early run of the dies TAGS: ADVANCES {tag: [fb advance (s) of each measured cycle]}
    (the same count for every die); EARLY_START cycles at zero advance before them; the first
    reference edge at T0 (s, settle_start's); START2_END: breakpoints()'s."""
    if not 0 < t0 < 1e-6:
        raise ValueError("first edge %r s" % (t0,))
    T0 = t0
    tref = 1.0 / c["fref"]
    n = {len(advances[t]) for t in tags}
    if len(n) != 1:
        raise ValueError("every die needs the same number of advances")
    ncyc = EARLY_START + n.pop()
    ref_edges = [T0 + k * tref for k in range(ncyc)]
    fb = {t: [T0 + k * tref - (advances[t][k - EARLY_START] if k >= EARLY_START else 0.0)
              for k in range(ncyc)] for t in tags}
    tstop = T0 + (ncyc - 0.25) * tref
    bp = breakpoints(ref_edges, list(fb.values()), tref, tstop, t0, start2_end)
    fs = 1e-15
    r, f = PFD_RESET_T
    extra = {int(round(r / fs + n * st / fs)) for a, e, st in FINE_SEGMENTS
             for n in range(int(round(a / st)), int(round(e / st)) + 1)}
    extra |= {int(round((f + x) / fs)) for x in np.arange(MID_SPAN[0], MID_SPAN[1], MID_STEP)}
    bp = sorted({int(round(x / fs)) for x in bp} | {p for p in extra if 0 < p < tstop / fs})
    bp = [p * fs for p in bp]
    b = [_head(c, netlist_path, cells_path, name), ".option method=trap",
         "vs vdd 0 pwl(0 0 %.3e {vdd})" % SUPPLY_RAMP,
         "vref rs0 0 %s" % _clock_pwl(ref_edges, tref, PFD_RESET_T), _code_logic(code)]
    ics = []
    vecs = []
    for t in tags:
        b += ["rref%s rs0 rs1%s 500" % (t, t),
              "xdr1%s vdd 0 rs1%s rs2%s src_inv" % (t, t, t),
              "xdr2%s vdd 0 rs2%s ref%s src_inv" % (t, t, t),
              "vfb%s fs0%s 0 %s" % (t, t, _clock_pwl(fb[t], tref, PFD_RESET_T)),
              "rfb%s fs0%s fs1%s 500" % (t, t, t),
              "xdf1%s vdd 0 fs1%s fs2%s src_inv" % (t, t, t),
              "xdf2%s vdd 0 fs2%s fb%s src_inv" % (t, t, t),
              "cref%s ref%s 0 {cwire}" % (t, t), "cfb%s fb%s 0 {cwire}" % (t, t),
              "xp%s vdd 0 ref%s fb%s up%s upb%s dn%s dnb%s early%s pfd_%s" % (
                  t, t, t, t, t, t, t, t, t),
              "cwu%s up%s 0 {cwire}" % (t, t), "cwub%s upb%s 0 {cwire}" % (t, t),
              "cwd%s dn%s 0 {cwire}" % (t, t), "cwdb%s dnb%s 0 {cwire}" % (t, t),
              "xb%s vdd 0 vdd ibcp%s ibd%s ibv%s bias_%s" % (t, t, t, t, t),
              "xsd%s ibd%s 0 ib_sink" % (t, t), "xsv%s ibv%s 0 ib_sink" % (t, t),
              "xc%s vdd 0 up%s upb%s dn%s dnb%s en hold ic0 ic1 %s ibcp%s vcp%s cp_%s" % (
                  t, t, t, t, t, BAL_PORTS, t, t, t),
              "vm%s vcp%s vctrl%s 0" % (t, t, t),
              "xlpf%s vctrl%s 0 lpf" % (t, t),
              "xel%s vdd 0 early%s pfd_in_load" % (t, t)]
        ics += ["v(vctrl%s)=%g" % (t, LOCK_VCTRL_V), "v(xlpf%s.vc1)=%g" % (t, LOCK_VCTRL_V)]
        vecs += ["i(vm%s)" % t] + ["v(%s%s)" % (x, t) for x in ("early", "ref", "fb", "up", "dn")]
        vecs += ["v(xc%s.pb)" % t, "v(xc%s.xj)" % t, "v(vctrl%s)" % t]
    b.append("vbp bp 0 pwl(0 0 %s)\nrbp bp 0 1k" % " ".join("%.6e 0" % x for x in bp))
    b += [".ic " + " ".join(ics),
          ".tran 0.5p %.6e 0 %s uic" % (tstop, MAX_STEP),
          ".control", "set wr_singlescale", "set wr_vecnames", "run",
          "wrdata %s.txt %s" % (name, " ".join(vecs)), ".endc", ".end", ""]
    return "\n".join(b), vecs, ncyc


def crossings(t, v, level, rising):
    """Times where v crosses level (linear interpolation), rising or falling."""
    s = np.sign(np.asarray(v) - level)
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return np.array([t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]) for i in idx])


def cycle_reads(t, cols, tag, vdd, tref, ncyc, start=EARLY_START, t0=None):
    """[(pin advance, early, charge, up width - dn width, up width)] of cycles START..NCYC-1 of
    one die, the run's first reference edge at T0 (s)."""
    if t0 is None:
        raise ValueError("cycle_reads needs the run's first edge t0")
    T0 = t0
    rr = crossings(t, cols["v(ref%s)" % tag], vdd / 2, True)
    fr = crossings(t, cols["v(fb%s)" % tag], vdd / 2, True)
    ur = crossings(t, cols["v(up%s)" % tag], vdd / 2, True)
    uf = crossings(t, cols["v(up%s)" % tag], vdd / 2, False)
    dr = crossings(t, cols["v(dn%s)" % tag], vdd / 2, True)
    df = crossings(t, cols["v(dn%s)" % tag], vdd / 2, False)
    i = cols["i(vm%s)" % tag]
    early = cols["v(early%s)" % tag]
    out = []
    for k in range(start, ncyc):
        tk = T0 + k * tref
        near = lambda x: x[np.abs(x - tk) < 0.25 * tref]  # noqa: E731
        r, f = near(rr), near(fr)
        if len(r) != 1 or len(f) != 1:
            raise spice.SimulationError("die %s, cycle %d: %d ref and %d fb edges" % (
                tag, k, len(r), len(f)))
        e = float(np.interp(tk + 0.5 * tref + 0.1e-9, t, early)) / vdd
        if 0.2 < e < 0.8:
            raise spice.SimulationError("die %s: early is not a logic level (%g of vdd) at "
                                        "cycle %d" % (tag, e, k))
        widths = []
        for rise, fall in ((ur, uf), (dr, df)):
            rs = near(rise)
            if len(rs) != 1:
                raise spice.SimulationError("die %s, cycle %d: %d up/dn pulses" % (
                    tag, k, len(rs)))
            fs = fall[fall > rs[0]]
            if not len(fs) or fs[0] - rs[0] > 0.25 * tref:
                raise spice.SimulationError("die %s, cycle %d: a pulse does not end" % (tag, k))
            widths.append(fs[0] - rs[0])
        t0, t1 = tk - 0.25 * tref, tk + 0.75 * tref
        m = (t >= t0) & (t <= t1)
        if m.sum() < 3:
            raise spice.SimulationError("die %s, cycle %d: no points" % (tag, k))
        q = float(np.trapezoid(i[m], t[m]))
        out.append((float(r[0] - f[0]), e > 0.5, q, widths[0] - widths[1], widths[0]))
    return out


def bracket(reads):
    """(highest advance that read 0, lowest advance that read 1) of (advance, early, ...) reads;
    None when early did not flip ("low": all read 0, "high": all read 1 as the first element
    of a pair ("none", side)); raises when the zone of mixed reads is wider than
    EARLY_MIXED_MAX."""
    zeros = [r[0] for r in reads if not r[1]]
    ones = [r[0] for r in reads if r[1]]
    if not reads:
        raise spice.SimulationError("no reads")
    if not ones:
        return ("none", "above")          # the threshold lies above the span
    if not zeros:
        return ("none", "below")
    hi0, lo1 = max(zeros), min(ones)
    if hi0 - lo1 > EARLY_MIXED_MAX:
        raise spice.SimulationError("early is not monotonic in the fb advance: %s" % (
            ["%.2f ps:%d" % (r[0] * 1e12, r[1]) for r in sorted(reads)]))
    return hi0, lo1


def lock_advance(reads, kink=0.0, fit=LOCK_FIT_S, margin=LOCK_MARGIN_S):
    """The fb advance where the charge a cycle crosses zero, from (advance, early, charge, ...)
    reads. The charge is a line of slope -i_dn where fb leads (the dn pulse grows) and -i_up where
    it lags, with the kink at KINK, the advance at which the up and dn pulses are equally wide
    (equal_width_advance). The crossing is first placed by the two reads
    either side of it (or, when every charge has one sign, the lock lies beyond the reads on the
    side that sign says); then a line is fitted to the reads on the lock's side of the kink (more
    than MARGIN from it, within FIT of the crossing, all reads of that side when it is beyond
    them), and its zero is the lock point. At least 2 reads on that side; the charge must fall as
    fb comes earlier."""
    return lock_fit(reads, kink, fit, margin)["lock_s"]


def lock_fit(reads, kink=0.0, fit=LOCK_FIT_S, margin=LOCK_MARGIN_S):
    """lock_advance's fit: {"lock_s", "slope_a_per_s" (C a cycle per s of advance, negative; from
    the two reads either side of the zero when fewer than 2 reads lie on the lock's side),
    "residual_c" (the largest |charge - line| of the fit's reads; 0 for the two-read case),
    "w_up_s" (the up pulse's width at the lock, from a line through the fit's reads' up widths, the
    reads' 5th field; nan when the reads carry none)}."""
    pts = sorted((r[0], r[2], r[4] if len(r) > 4 else float("nan")) for r in reads)
    a = np.array([p[0] for p in pts])
    q = np.array([p[1] for p in pts])
    wu = np.array([p[2] for p in pts])
    if len(a) < 3:
        raise spice.SimulationError("%d reads for the lock point" % len(a))
    sgn = np.sign(q)
    k = np.where(sgn[:-1] * sgn[1:] <= 0)[0]
    if len(k):
        j = int(k[0])
        a0 = a[j] - q[j] * (a[j + 1] - a[j]) / (q[j + 1] - q[j])
        near = np.abs(a - a0) <= fit
    else:
        a0 = np.inf if q[-1] > 0 else -np.inf      # q > 0 (up wins): at a larger advance
        near = np.ones(len(a), bool)
    side = (a - kink > margin) if a0 > kink else (a - kink < -margin)
    m = side & near
    if m.sum() < 2:
        if math.isfinite(a0) and len(k):
            j = int(k[0])
            g2 = (q[j + 1] - q[j]) / (a[j + 1] - a[j])
            if not g2 < 0:
                raise spice.SimulationError("the charge does not fall as fb comes earlier")
            f = (a0 - a[j]) / (a[j + 1] - a[j])
            return {"lock_s": float(a0), "slope_a_per_s": float(g2), "residual_c": 0.0,
                    "w_up_s": float(wu[j] + f * (wu[j + 1] - wu[j]))}
        raise spice.SimulationError("the charge a cycle does not cross zero over %.2f..%.2f ps "
                                    "and %d reads lie on the side of the lock" % (
                                        a.min() * 1e12, a.max() * 1e12, m.sum()))
    g, q0 = np.polyfit(a[m], q[m], 1)
    if not g < 0:
        raise spice.SimulationError("the charge does not fall as fb comes earlier")
    off = np.abs(q[m] - (g * a[m] + q0))
    if off.max() > LOCK_RESIDUAL_MAX:
        raise spice.SimulationError("a cycle's charge lies %.3f fC off the line of the lock fit "
                                    "(at %.2f ps): not a settled pump" % (
                                        off.max() * 1e15, a[m][int(np.argmax(off))] * 1e12))
    lock = float(-q0 / g)
    if np.all(np.isfinite(wu[m])):
        gw, w0 = np.polyfit(a[m], wu[m], 1)
        w_up = float(gw * lock + w0)
    else:
        w_up = float("nan")
    return {"lock_s": lock, "slope_a_per_s": float(g), "residual_c": float(off.max()),
            "w_up_s": w_up}


def early_die(c, netlist_path, cells_path, folder, tag, code, t0, level, start2_end=None):
    """One die's early search (its own runs, mm_early_TAG_R, first reference edge T0): {"threshold_s",
    "resolution_s", "lock_s" (advance), "pfd_offset_s", "reads", "runs", "settle"}; LEVEL: the
    die's (pb, xj - vctrl) of the DC deck's idle copy, against which each run checks the die
    settled at its first edge (settle_check; "settle": the largest deviations seen, V); see the
    module's text."""
    tref = 1.0 / c["fref"]
    T0 = t0
    dev = [0.0, 0.0]
    reads, fit = [], []
    order = np.random.default_rng(ORDER_SEED)
    runs = 0
    while True:
        n = EARLY_SCANS[min(runs, len(EARLY_SCANS) - 1)]
        perm = order.permutation(n)
        adv = advances(reads, n)
        adv = [adv[i] for i in perm]
        if runs:
            adv += lock_points(fit, equal_width_advance(reads))   # last: inside the lock fit's cycles
        name = "mm_early_%s_%d" % (tag, runs)
        deck, vecs, ncyc = early_deck(c, netlist_path, cells_path, name, [tag], {tag: adv}, code,
                                      t0, start2_end)
        spice.run(folder, name, deck)
        cols = read_table(pathlib.Path(folder) / (name + ".txt"), vecs)
        t = cols["x"]
        if t[-1] < T0 + (ncyc - 0.25) * tref - 2e-12:
            raise spice.SimulationError("%s: ended at %g s" % (name, t[-1]))
        pfd_idle_check(t, cols["v(up%s)" % tag], cols["v(dn%s)" % tag], c["vdd"], T0,
                       "%s die %s" % (name, tag))
        d = settle_check(t, cols["v(xc%s.pb)" % tag],
                         cols["v(xc%s.xj)" % tag] - cols["v(vctrl%s)" % tag], level, T0,
                         "%s die %s" % (name, tag))
        dev = [max(dev[0], d[0]), max(dev[1], d[1])]
        runs += 1
        res = cycle_reads(t, cols, tag, c["vdd"], tref, ncyc, t0=T0)
        reads += res
        fit += res[LOCK_FIRST_CYCLE - EARLY_START:]   # the lock fit's cycles (see its constant)
        flipped = bracket(reads)[0] != "none"
        if runs >= EARLY_RUNS and flipped:
            break
        if runs >= EARLY_MAX_RUNS:
            raise spice.SimulationError("die %s: early did not flip in %d runs" % (tag, runs))
    return dict(early_figures(reads, fit), reads=reads, runs=runs, settle=dev)


# ---------------------------------------------------------------------------------------------
# the dies' settling from the supply's ramp: the early runs' first edge
# ---------------------------------------------------------------------------------------------

def settle_time(t, x, level, tol):
    """The last time (s) at which the trace X lies further than TOL from LEVEL (the time of the
    first point when it never does). Raises SimulationError when the trace is garbled (not
    finite, unsorted, shapes that differ, fewer than 3 points) or still out at its last point
    (it does not settle within the trace)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if (t.ndim != 1 or t.shape != x.shape or len(t) < 3 or not np.all(np.isfinite(t)) or
            not np.all(np.isfinite(x)) or not np.all(np.diff(t) >= 0) or
            not (math.isfinite(level) and tol > 0)):
        raise spice.SimulationError("settle: a garbled trace or level")
    out = np.abs(x - level) > tol
    if out[-1]:
        raise spice.SimulationError("settle: %.3f mV from its level at the trace's end (%.2f ns)"
                                    % (abs(x[-1] - level) * 1e3, t[-1] * 1e9))
    idx = np.where(out)[0]
    return float(t[idx[-1] + 1]) if len(idx) else float(t[0])


def die_settle_time(t, pb, xjv, level, pb_tol=SETTLE_PB_TOL, xj_tol=SETTLE_XJ_TOL):
    """A die's settling (s) from the supply: the later of pb's and (xj - vctrl)'s settle_time
    against LEVEL = (pb, xj - vctrl) of the DC deck's idle copy."""
    return max(settle_time(t, pb, level[0], pb_tol), settle_time(t, xjv, level[1], xj_tol))


def settle_start(times, pad=SETTLE_PAD, step=SETTLE_ROUND, most=SETTLE_MAX_T0):
    """The early runs' first reference edge (s) from {tag: settle time (s)}: the latest plus PAD,
    rounded up to a whole STEP. Raises SimulationError when it would lie beyond MOST, and
    ValueError when there are no times or one is not finite and positive."""
    if not times:
        raise ValueError("no settle times")
    for k, v in times.items():
        if not (math.isfinite(v) and v > 0):
            raise ValueError("%s: settle time %r" % (k, v))
    t0 = math.ceil((max(times.values()) + pad) / step - 1e-9) * step
    if t0 > most:
        k = max(sorted(times), key=lambda x: times[x])
        raise spice.SimulationError("die %s settles at %.2f ns: a first edge at %.1f ns is "
                                    "beyond %.1f ns" % (k, times[k] * 1e9, t0 * 1e9, most * 1e9))
    return t0


def settle_check(t, pb, xjv, level, t_first, name="run", pad=SETTLE_PAD,
                 pb_tol=SETTLE_PB_TOL, xj_tol=SETTLE_XJ_TOL):
    """(largest |pb - level|, largest |xj - vctrl - level|) in V over the PAD before T_FIRST (the
    run's first edge); raises SimulationError when either lies beyond its tolerance (a die not
    settled when its first edge comes) or the span holds fewer than 3 points."""
    t = np.asarray(t, dtype=float)
    m = (t >= t_first - pad) & (t <= t_first)
    if m.sum() < 3:
        raise spice.SimulationError("%s: %d points before the first edge" % (name, m.sum()))
    d = (float(np.max(np.abs(np.asarray(pb)[m] - level[0]))),
         float(np.max(np.abs(np.asarray(xjv)[m] - level[1]))))
    if not (d[0] <= pb_tol and d[1] <= xj_tol):
        raise spice.SimulationError(
            "%s: not settled at the first edge (%.2f ns): pb %.3f mV and xj - vctrl %.3f mV from "
            "the DC levels (at most %.2f and %.2f mV)" % (name, t_first * 1e9, d[0] * 1e3,
                                                          d[1] * 1e3, pb_tol * 1e3, xj_tol * 1e3))
    return d


def pfd_idle_check(t, up, dn, vdd, t_first, name="run", pad=SETTLE_PAD):
    """Raise SimulationError when the PFD's up or dn lies above vdd / 2 anywhere over the PAD
    before T_FIRST (a PFD that holds a pulse from its power-up pumps its filter before the first
    edge), or the span holds fewer than 3 points."""
    t = np.asarray(t, dtype=float)
    m = (t >= t_first - pad) & (t <= t_first - 5e-12)
    if m.sum() < 3:
        raise spice.SimulationError("%s: %d points before the first edge" % (name, m.sum()))
    hi = {k: float(np.max(np.asarray(v)[m])) for k, v in (("up", up), ("dn", dn))}
    bad = {k: v for k, v in hi.items() if not v < 0.5 * vdd}
    if bad:
        raise spice.SimulationError("%s: the PFD's %s high before the first edge (%s V)" % (
            name, " and ".join(sorted(bad)), ", ".join("%.3f" % v for _, v in sorted(bad.items()))))


def idle_levels(cols, tags, v, name="dc"):
    """{tag: (pb, xj - v)} of each die's idle copy in a DC table at the sweep point V."""
    vs = cols["x"]
    j = int(np.argmin(np.abs(vs - v)))
    if abs(vs[j] - v) > 1e-6:
        raise spice.SimulationError("%s: the sweep has no point at %g V" % (name, v))
    out = {}
    for t in tags:
        for k in ("v(xci%s.pb)" % t, "v(xci%s.xj)" % t):
            if k not in cols:
                raise spice.SimulationError("%s: no vector %s" % (name, k))
        out[t] = (float(cols["v(xci%s.pb)" % t][j]), float(cols["v(xci%s.xj)" % t][j] - vs[j]))
    return out


def settle_deck(c, netlist_path, cells_path, tag, code, tstop=SETTLE_STOP):
    """(name, deck, vectors): die TAG's bias cell and pump (idle: up = dn = 0 through lg_drv, en
    high, the loop's code, bal at mid) into its own loop filter preset to LOCK_VCTRL_V, from the
    supply's ramp as the early decks start (the same ramp and start breakpoints over the whole
    deck), to TSTOP; i(vib) is the bias cell's current into the pump."""
    name = "mm_settle_%s" % tag
    t = tag
    b = [_head(c, netlist_path, cells_path, name), ".option method=trap",
         "vs vdd 0 pwl(0 0 %.3e {vdd})" % SUPPLY_RAMP, _code_logic(code),
         _logic("upi", "upi", "0"), _logic("upbi", "upbi", "{vdd}"),
         _logic("dni", "dni", "0"), _logic("dnbi", "dnbi", "{vdd}"),
         "xb%s vdd 0 vdd ibo%s ibd%s ibv%s bias_%s" % (t, t, t, t, t),
         "vib%s ibo%s ibcp%s 0" % (t, t, t),
         "xsd%s ibd%s 0 ib_sink" % (t, t), "xsv%s ibv%s 0 ib_sink" % (t, t),
         "xc%s vdd 0 upi upbi dni dnbi en hold ic0 ic1 %s ibcp%s vctrl%s cp_%s" % (
             t, BAL_PORTS, t, t, t),
         "xlpf%s vctrl%s 0 lpf" % (t, t)]
    vecs = ["v(xc%s.pb)" % t, "v(xc%s.xj)" % t, "v(vctrl%s)" % t, "i(vib%s)" % t]
    bp = breakpoints([tstop], [], 1.0 / c["fref"], tstop, t0=tstop)
    b.append("vbp bp 0 pwl(0 0 %s)\nrbp bp 0 1k" % " ".join("%.6e 0" % x for x in bp))
    b += [".ic v(vctrl%s)=%g v(xlpf%s.vc1)=%g" % (t, LOCK_VCTRL_V, t, LOCK_VCTRL_V),
          ".tran 0.5p %.6e 0 %s uic" % (tstop, MAX_STEP),
          ".control", "set wr_singlescale", "set wr_vecnames", "run",
          "wrdata %s.txt %s" % (name, " ".join(vecs)), ".endc", ".end", ""]
    return name, "\n".join(b), vecs


def die_settle(t, cols, tag, level):
    """(settle time, bias start) in s of die TAG from its settle deck's table: die_settle_time
    against LEVEL, and the last time its bias current lies BIAS_START_TOL from its mean over the
    last BIAS_FINAL_SPAN."""
    ib = cols["i(vib%s)" % tag]
    last = t >= t[-1] - BIAS_FINAL_SPAN
    if last.sum() < 3:
        raise spice.SimulationError("die %s: %d points in the bias's last span" % (tag,
                                                                                  last.sum()))
    fin = float(np.mean(ib[last]))
    if not 1e-7 < abs(fin) < 1e-3:
        raise spice.SimulationError("die %s: bias current %r A is not a running bias" % (tag,
                                                                                        fin))
    st = die_settle_time(t, cols["v(xc%s.pb)" % tag],
                         cols["v(xc%s.xj)" % tag] - cols["v(vctrl%s)" % tag], level)
    return st, settle_time(t, ib, fin, BIAS_START_TOL * abs(fin))


def settle_measure(c, netlist_path, cells_path, folder, seeds, code, levels,
                   workers=EARLY_WORKERS):
    """({tag: settle time (s)}, {tag: bias start (s)}, first edge (s), START2 end (s)): each die's
    settle deck (mm_settle_TAG, WORKERS at once), die_settle against LEVELS ({tag: (pb, xj -
    vctrl)}), the first edge settle_start of the settle times, and the end of the early decks'
    START2_STEP breakpoints, the latest bias start + SETTLE_PAD."""
    import concurrent.futures

    def one(tag):
        name, deck, vecs = settle_deck(c, netlist_path, cells_path, tag, code)
        spice.run(folder, name, deck)
        cols = read_table(pathlib.Path(folder) / (name + ".txt"), vecs)
        t = cols["x"]
        if t[-1] < SETTLE_STOP - 2e-12:
            raise spice.SimulationError("%s: ended at %g s" % (name, t[-1]))
        try:
            return die_settle(t, cols, tag, levels[tag])
        except spice.SimulationError as e:
            raise spice.SimulationError("%s: %s" % (name, e))
    tags = [t for t, _ in dies(seeds)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        got = dict(zip(tags, pool.map(one, tags)))
    times = {t: v[0] for t, v in got.items()}
    starts = {t: v[1] for t, v in got.items()}
    return times, starts, settle_start(times, pad=START_PAD), max(starts.values()) + SETTLE_PAD


def early_figures(reads, fit):
    """A die's figures from its pooled reads and the lock fit's reads: {"threshold_s" (the
    middle of the bracket), "resolution_s" (its width), "lock_s" (lock_advance with the kink at
    the advance of equal up and dn widths), "pfd_offset_s", "balance_s" (that advance, the zero of
    the width line whose value at zero advance is the PFD offset: equal_width_advance)}."""
    b = bracket(reads)
    if b[0] == "none":
        raise spice.SimulationError("early did not flip (its threshold lies %s the reads)" % b[1])
    hi0, lo1 = b
    g, off = _width_line(reads, LOCK_FIT_S)
    balance = float(-off / g)
    lf = lock_fit(fit, kink=balance)
    return {"threshold_s": 0.5 * (hi0 + lo1), "resolution_s": abs(lo1 - hi0),
            "lock_s": lf["lock_s"], "pfd_offset_s": off, "balance_s": balance,
            "lock_slope_a_per_s": lf["slope_a_per_s"], "lock_residual_c": lf["residual_c"],
            "w_up_s": lf["w_up_s"]}


def lock_points(fit, kink, pad=LOCK_PAD_S):
    """Two more advances for the lock fit when the reads so far (FIT) do not hold the lock point
    with at least 3 reads on its side of the kink: the lock placed by a line through all of them
    (or lock_advance with what there is), +- PAD; none when they do."""
    a = np.array([r[0] for r in fit])
    q = np.array([r[2] for r in fit])
    try:
        est = lock_advance(fit, kink=kink)
    except spice.SimulationError:
        est = None
    if est is not None:
        side = (a - kink > LOCK_MARGIN_S) if est > kink else (a - kink < -LOCK_MARGIN_S)
        if side.sum() >= 3 and a.min() <= est <= a.max():
            return []
    if est is None:
        if len(a) < 2:
            raise spice.SimulationError("%d reads for the lock point" % len(a))
        g, q0 = np.polyfit(a, q, 1)
        if not g < 0:
            raise spice.SimulationError("the charge does not fall as fb comes earlier")
        est = -q0 / g
    return [float(est - pad), float(est + pad)]


def early_measure(c, netlist_path, cells_path, folder, seeds, code, t0, levels,
                  workers=EARLY_WORKERS, start2_end=None):
    """{tag: early_die(...)} of every die (first edge T0, the dies' DC levels LEVELS {tag: (pb,
    xj - vctrl)}), WORKERS dies at a time; each die's dict also holds "python_cpu_s", the Python
    CPU of its own thread (the runs' parsing and fits), which the caller's thread does not see."""
    import concurrent.futures
    import time
    tags = [t for t, _ in dies(seeds)]

    def one(t):
        cpu0 = time.thread_time()
        r = early_die(c, netlist_path, cells_path, folder, t, code, t0, levels[t], start2_end)
        r["python_cpu_s"] = time.thread_time() - cpu0
        return r
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        fut = {t: pool.submit(one, t) for t in tags}
        out = {t: f.result() for t, f in fut.items()}
    return out, max(v["runs"] for v in out.values())


def pfd_offset(reads, fit=LOCK_FIT_S):
    """The PFD's own up/down offset (s): up width - dn width at zero phase error, from a line
    fitted to (advance, up width - dn width) of the reads within FIT of zero advance (at least
    3)."""
    return _width_line(reads, fit)[1]


def equal_width_advance(reads, fit=LOCK_FIT_S):
    """The fb advance (s) at which the up and dn pulses are equally wide, the kink of the charge
    against the advance: the zero of pfd_offset's line, -w0 / g. up width - dn width falls about
    one to one as fb comes earlier (the dn pulse starts earlier), so this is about plus the PFD
    offset."""
    g, w0 = _width_line(reads, fit)
    return float(-w0 / g)


def _width_line(reads, fit):
    """(slope, value at zero advance) of the line of up width - dn width against the advance over
    the reads within FIT of zero advance (at least 3; the slope must be negative)."""
    a = np.array([r[0] for r in reads])
    w = np.array([r[3] for r in reads])
    m = np.abs(a) <= fit
    if m.sum() < 3:
        raise spice.SimulationError("%d reads within %.1f ps of zero advance" % (m.sum(),
                                                                               fit * 1e12))
    g, w0 = np.polyfit(a[m], w[m], 1)
    if not g < 0:
        raise spice.SimulationError("up width - dn width does not fall as fb comes earlier")
    return float(g), float(w0)


def advances(reads, n):
    """The next run's N advances (s) for a die with READS so far: EARLY_SPAN's N points (ends
    included) before any read; N points strictly inside the bracket once early has flipped (over
    the mixed zone and a tenth of its width either side when the reads overlap); beyond the
    reads on the side that did not flip, over EARLY_WIDEN times their span, when it has not."""
    if not reads:
        return [float(x) for x in np.linspace(EARLY_SPAN[0], EARLY_SPAN[1], n)]
    b = bracket(reads)
    lo = min(r[0] for r in reads)
    hi = max(r[0] for r in reads)
    width = max(hi - lo, EARLY_SPAN[1] - EARLY_SPAN[0])
    if b[0] == "none":
        if b[1] == "above":
            return [float(x) for x in np.linspace(hi, hi + EARLY_WIDEN * width, n + 1)[1:]]
        return [float(x) for x in np.linspace(lo - EARLY_WIDEN * width, lo, n + 1)[:-1]]
    hi0, lo1 = b
    if hi0 < lo1:
        return [float(x) for x in np.linspace(hi0, lo1, n + 2)[1:-1]]
    pad = 0.1 * (hi0 - lo1)
    return [float(x) for x in np.linspace(lo1 - pad, hi0 + pad, n)]


# ---------------------------------------------------------------------------------------------
# the whole measurement, and the worst of it
# ---------------------------------------------------------------------------------------------

def loop_codes():
    """The pump codes the logic drives over the divider's integer parts (model/rows.py icp_for)."""
    from model import rows
    return tuple(sorted({rows.icp_for(n) for n in range(12, 17)}))


def measure(c, netlist_path, folder, seeds=SEEDS, codes=None, workers=EARLY_WORKERS):
    """Every die's pump currents (each code of CODES, default loop_codes()) over CP_VCTRL_V,
    early threshold, lock point and PFD offset, at corner C, in FOLDER (its own runs). Returns a
    dict: "seeds", "codes", "vctrl_v", "lock_vctrl_v", "sigma" (per fin, min, max, devices),
    "dies": {tag: {"seed", "i_up_a": {code: [...]}, "i_dn_a": {...}, "threshold_s", ...}},
    "cpu_s"."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = pathlib.Path(netlist_path).read_text()
    codes = loop_codes() if codes is None else tuple(codes)
    sig = sigma_summary(text, c["vt_sigma"])
    cells_path = write_cells(text, seeds, c["vt_sigma"], folder)
    res = {"seeds": list(seeds), "codes": list(codes), "vctrl_v": list(CP_VCTRL_V),
           "lock_vctrl_v": LOCK_VCTRL_V, "sigma": dict(zip(("per_fin_v", "min_v", "max_v",
                                                             "devices"), sig)),
           "dies": {t: {"seed": s, "i_up_a": {}, "i_dn_a": {}} for t, s in dies(seeds)}}
    levels = None
    for code in codes:
        cur = pump_currents(c, netlist_path, cells_path, folder, seeds, code,
                            levels_at=LOCK_VCTRL_V if code == codes[0] else None)
        if code == codes[0]:
            cur, levels = cur
        for t, (iu, idn) in cur.items():
            res["dies"][t]["i_up_a"][code] = iu
            res["dies"][t]["i_dn_a"][code] = idn
    settle, starts, t0, end2 = settle_measure(c, netlist_path, cells_path, folder, seeds,
                                              codes[0], levels, workers)
    res["settle_s"] = settle
    res["bias_start_s"] = starts
    res["first_edge_s"] = t0
    res["start2_end_s"] = end2
    res["levels"] = levels
    early, runs = early_measure(c, netlist_path, cells_path, folder, seeds, codes[0], t0,
                                levels, workers, end2)
    res["settle_dev_v"] = {t: e["settle"] for t, e in early.items()}
    res["early_runs"] = runs
    res["early_code"] = codes[0]
    res["early_python_cpu_s"] = sum(e["python_cpu_s"] for e in early.values())
    for t, e in early.items():
        d = res["dies"][t]
        d.update({k: e[k] for k in ("threshold_s", "resolution_s", "lock_s", "pfd_offset_s",
                                    "balance_s", "lock_slope_a_per_s", "lock_residual_c",
                                    "w_up_s")})
        d["early_minus_lock_s"] = e["threshold_s"] - e["lock_s"]
    res["cpu_s"] = run_cpu_s(folder)
    summarise(res)
    return res


def _at(vs, ys, v):
    return float(np.interp(v, vs, ys))


def summarise(res):
    """Each die's figures at the lock vctrl and the loop's code (in place), and res["worst"]."""
    vs = np.asarray(res["vctrl_v"])
    code = res["early_code"]
    rng = (vs >= RANGE_VCTRL_V[0] - 1e-9) & (vs <= RANGE_VCTRL_V[1] + 1e-9)
    nom = res["dies"]["nom"]
    for t, d in res["dies"].items():
        iu = np.asarray(d["i_up_a"][code])
        idn = np.asarray(d["i_dn_a"][code])
        d["i_up_lock_a"] = _at(vs, iu, res["lock_vctrl_v"])
        d["i_dn_lock_a"] = _at(vs, idn, res["lock_vctrl_v"])
        d["updn_pct"] = updn_pct(d["i_up_lock_a"], d["i_dn_lock_a"])
        mis = [updn_pct(a, b) for a, b in zip(iu[rng], idn[rng])]
        d["updn_range_pct"] = max(mis, key=abs)
    for t, d in res["dies"].items():
        m0 = 0.5 * (nom["i_up_lock_a"] + nom["i_dn_lock_a"])
        d["icp_change_pct"] = (0.5 * (d["i_up_lock_a"] + d["i_dn_lock_a"]) / m0 - 1) * 100
        d["early_shift_s"] = d["early_minus_lock_s"] - nom["early_minus_lock_s"]
        d["threshold_shift_s"] = d["threshold_s"] - nom["threshold_s"]
    seeds = {t: d for t, d in res["dies"].items() if t != "nom"}
    res["worst"] = {
        "updn_pct": worst_of({t: d["updn_pct"] for t, d in seeds.items()}),
        "updn_range_pct": worst_of({t: d["updn_range_pct"] for t, d in seeds.items()}),
        "icp_change_pct": worst_of({t: d["icp_change_pct"] for t, d in seeds.items()}),
        "early_minus_lock_s": worst_of({t: d["early_minus_lock_s"] for t, d in seeds.items()}),
        "early_shift_s": worst_of({t: d["early_shift_s"] for t, d in seeds.items()}),
        "threshold_shift_s": worst_of({t: d["threshold_shift_s"] for t, d in seeds.items()}),
        "pfd_offset_s": worst_of({t: d["pfd_offset_s"] for t, d in seeds.items()}),
    }
    for d in res["dies"].values():
        # the PFD's own share of early - lock: early's threshold against the advance where up and
        # dn are equally wide (balance_s, the lock fit's kink), what early - lock is with a
        # matched pump and no charge of its own at zero error
        d["early_minus_balance_s"] = d["threshold_s"] - d["balance_s"]
    res["spread"] = {k: spread({t: d[k] for t, d in seeds.items()}, nom[k])
                     for k in ("threshold_s", "pfd_offset_s", "early_minus_balance_s")}
    return res


def spread(values, nominal):
    """(sigma, worst key, worst value) of a {seed: value} dict against the nominal die's value:
    sigma = the rms of value - NOMINAL over the seeds (the draws' spread about the nominal die,
    not about their own mean), worst = the seed of the largest |value - NOMINAL| (the first in
    sorted order among equals) and that signed difference. Raises ValueError when there are no
    values or one of them or NOMINAL is not finite."""
    if not math.isfinite(nominal):
        raise ValueError("nominal %r is not finite" % (nominal,))
    d = {k: v - nominal for k, v in values.items()}
    k, w = worst_of(d)
    return math.sqrt(sum(x * x for x in d.values()) / len(d)), k, w


def updn_pct(i_up, i_dn):
    """100 (up - dn) / their mean."""
    if not (i_up > 0 and i_dn > 0):
        raise spice.SimulationError("pump currents %r, %r" % (i_up, i_dn))
    return (i_up - i_dn) / (0.5 * (i_up + i_dn)) * 100


def worst_of(values):
    """(key, value) of the largest |value| of a {key: value} dict (the first key in sorted order
    among equals); a value that is not finite raises."""
    if not values:
        raise ValueError("no values to take the worst of")
    for k, v in values.items():
        if not math.isfinite(v):
            raise ValueError("%s: %r is not finite" % (k, v))
    k = max(sorted(values), key=lambda x: abs(values[x]))
    return k, values[k]


def draw_for(res, tag):
    """The draw of die TAG as the model takes it (model/rows.py with_mismatch): for each code,
    the ratios of its currents to the nominal die's at each vctrl, and the change of its early
    threshold against its lock point (transistors: the part the model's currents do not make is
    added by with_mismatch)."""
    d = res["dies"][tag]
    nom = res["dies"]["nom"]
    ratio = {}
    for code in res["codes"]:
        ratio[int(code)] = {
            "up": [a / b for a, b in zip(d["i_up_a"][code], nom["i_up_a"][code])],
            "dn": [a / b for a, b in zip(d["i_dn_a"][code], nom["i_dn_a"][code])]}
    return {"tag": tag, "seed": d["seed"], "vctrl_v": list(res["vctrl_v"]),
            "lock_vctrl_v": res["lock_vctrl_v"], "code": res["early_code"], "ratio": ratio,
            "early_minus_lock_shift_s": d["early_minus_lock_s"] - nom["early_minus_lock_s"],
            "updn_pct": d["updn_pct"], "early_minus_lock_s": d["early_minus_lock_s"]}


def figures(res):
    """[(name, value)] the bench prints."""
    out = [("sigma_per_fin_mv", res["sigma"]["per_fin_v"] * 1e3),
           ("sigma_min_mv", res["sigma"]["min_v"] * 1e3),
           ("sigma_max_mv", res["sigma"]["max_v"] * 1e3),
           ("devices_drawn", res["sigma"]["devices"]),
           ("seeds", len(res["seeds"])), ("early_runs", res["early_runs"]),
           ("lock_vctrl_v", res["lock_vctrl_v"]), ("pump_code", res["early_code"])]
    for t, d in res["dies"].items():
        p = t + "_"
        out += [(p + "i_up_ua", d["i_up_lock_a"] * 1e6), (p + "i_dn_ua", d["i_dn_lock_a"] * 1e6),
                (p + "updn_pct", d["updn_pct"]), (p + "updn_range_pct", d["updn_range_pct"]),
                (p + "early_threshold_ps", d["threshold_s"] * 1e12),
                (p + "lock_ps", -d["lock_s"] * 1e12),
                (p + "early_minus_lock_ps", d["early_minus_lock_s"] * 1e12),
                (p + "pfd_offset_ps", d["pfd_offset_s"] * 1e12),
                (p + "early_resolution_ps", d["resolution_s"] * 1e12)]
    w = res["worst"]
    seed = lambda k: res["dies"][w[k][0]]["seed"]  # noqa: E731
    out += [("worst_updn_pct", abs(w["updn_pct"][1])), ("worst_updn_seed", seed("updn_pct")),
            ("worst_updn_range_pct", abs(w["updn_range_pct"][1])),
            ("worst_icp_change_pct", abs(w["icp_change_pct"][1])),
            ("worst_early_minus_lock_ps", abs(w["early_minus_lock_s"][1]) * 1e12),
            ("worst_early_minus_lock_seed", seed("early_minus_lock_s")),
            ("worst_early_shift_ps", abs(w["early_shift_s"][1]) * 1e12),
            ("worst_early_shift_seed", seed("early_shift_s")),
            ("worst_threshold_shift_ps", abs(w["threshold_shift_s"][1]) * 1e12),
            ("worst_pfd_offset_ps", abs(w["pfd_offset_s"][1]) * 1e12)]
    sp = res["spread"]
    out += [("sigma_threshold_ps", sp["threshold_s"][0] * 1e12),
            ("worst_threshold_ps", abs(sp["threshold_s"][2]) * 1e12),
            ("worst_threshold_seed", res["dies"][sp["threshold_s"][1]]["seed"]),
            ("sigma_pfd_offset_ps", sp["pfd_offset_s"][0] * 1e12),
            ("worst_pfd_offset_shift_ps", abs(sp["pfd_offset_s"][2]) * 1e12),
            ("worst_pfd_offset_seed", res["dies"][sp["pfd_offset_s"][1]]["seed"]),
            ("nom_early_minus_balance_ps", res["dies"]["nom"]["early_minus_balance_s"] * 1e12),
            ("sigma_early_minus_balance_ps", sp["early_minus_balance_s"][0] * 1e12),
            ("worst_early_minus_balance_ps", abs(sp["early_minus_balance_s"][2]) * 1e12)]
    return out


def settle_figures(res):
    """[(name, value)] of the dies' settling and the lock fits: first_edge_ns (the early runs'
    first edge, settle_start), TAG_settle_ns (each die's settle time from the supply),
    worst_settle_ns and its seed (the latest of any die, the nominal one included: "nom" prints
    as seed 0), settle_pb_mv / settle_xj_mv (the largest |pb - DC level| and |xj - vctrl - DC
    level| over the PAD before the first edge of any early run of any die), TAG_lock_residual_fc
    and worst_lock_residual_fc (the largest residual of the lock fits)."""
    st = res["settle_s"]
    out = [("first_edge_ns", res["first_edge_s"] * 1e9),
           ("start_breakpoints_end_ns", res["start2_end_s"] * 1e9)]
    out += [(t + "_settle_ns", st[t] * 1e9) for t in st]
    out += [(t + "_bias_start_ns", v * 1e9) for t, v in res["bias_start_s"].items()]
    k = max(sorted(st), key=lambda x: st[x])
    out += [("worst_settle_ns", st[k] * 1e9), ("worst_settle_seed", res["dies"][k]["seed"] or 0)]
    dev = res["settle_dev_v"]
    out += [("settle_pb_mv", max(v[0] for v in dev.values()) * 1e3),
            ("settle_xj_mv", max(v[1] for v in dev.values()) * 1e3)]
    out += [(t + "_lock_residual_fc", d["lock_residual_c"] * 1e15)
            for t, d in res["dies"].items()]
    out.append(("worst_lock_residual_fc", max(d["lock_residual_c"]
                                              for d in res["dies"].values()) * 1e15))
    return out


def nominal_check(res, params):
    """Notes: the nominal die against a parameter file's figures (the model bench's)."""
    nom = res["dies"]["nom"]
    code = res["early_code"]
    vs = params["cp"]["vctrl_v"]
    pu = _at(vs, params["cp"]["i_up_a"][code], res["lock_vctrl_v"])
    pd = _at(vs, params["cp"]["i_dn_a"][code], res["lock_vctrl_v"])
    return {"i_up_pct": (nom["i_up_lock_a"] / pu - 1) * 100,
            "i_dn_pct": (nom["i_dn_lock_a"] / pd - 1) * 100,
            "threshold_ps": (nom["threshold_s"] - params["early"]["threshold_s"]) * 1e12}


# ---------------------------------------------------------------------------------------------
# the bias cell's outputs and the DTC's full scale over the same dies
# ---------------------------------------------------------------------------------------------
BIAS_OUTPUTS = ("cp", "dtc", "vco")   # the bias cell's ports ib_cp, ib_dtc, ib_vco
DTC_CELLS = ("bias", "dtc")           # the DTC's runs: the bias cell as above, and of the DTC
DTC_DRAWN = (tuple("mid%d" % k for k in range(1, 13))     # its input mirror (two stacks of
              + tuple("mim%d" % k for k in range(1, 13)))   # 12 gates), whose ratio sets the ramp
                                      # current (the other devices' draws move the offset, not the
                                      # full scale; with every DTC device drawn, seed 1's operating
                                      # point did not converge at ss_hot)
DTC_FCLK = 4.0e9                      # the DTC bench's row frequency with every code
DTC_CODES = (0, 255)                  # the ends of benches/dtc.py figures(): full scale
DTC_WORKERS = 2


def bias_deck(c, netlist_path, cells_path, seeds):
    """(name, deck, vectors): every die's bias cell, each output into ib_sink through a 0 V
    source, en at vdd; a DC sweep of a source that nothing reads (two points), so that wrdata
    gives one row of the operating point."""
    name = "mm_bias_dc"
    b = [_head(c, netlist_path, cells_path, name), "vs vdd 0 {vdd}"]
    vecs = []
    for tag, _ in dies(seeds):
        b.append("xbb%s vdd 0 vdd bcp%s bdtc%s bvco%s bias_%s" % (tag, tag, tag, tag, tag))
        for o in BIAS_OUTPUTS:
            b += ["vmb%s%s b%s%s b%s%sx 0" % (o, tag, o, tag, o, tag),
                  "xlb%s%s b%s%sx 0 ib_sink" % (o, tag, o, tag)]
            vecs.append("i(vmb%s%s)" % (o, tag))
    b += ["vdum dum 0 0", "rdum dum 0 1k", ".dc vdum 0 1e-3 1e-3", ".control",
          "set wr_singlescale", "set wr_vecnames", "run",
          "wrdata %s.txt %s" % (name, " ".join(vecs)), ".endc", ".end", ""]
    return name, "\n".join(b), vecs


def bias_from_table(cols, tags):
    """{tag: {output: current (A)}} from the bias deck's table: the first row of i(vmbOUTTAG),
    the current each output sources into its load (positive: it flows from the cell's port into
    the 0 V source). A current that is not positive, or a missing vector, raises."""
    out = {}
    for t in tags:
        out[t] = {}
        for o in BIAS_OUTPUTS:
            k = "i(vmb%s%s)" % (o, t)
            if k not in cols:
                raise spice.SimulationError("bias table: no vector %s" % k)
            v = float(cols[k][0])
            if not (math.isfinite(v) and v > 0):
                raise spice.SimulationError("bias table: die %s output %s: %r A" % (t, o, v))
            out[t][o] = v
    return out


def bias_spread(currents):
    """From {tag: {output: A}} with the nominal die "nom" and at least one seed: {"pct": {output:
    {tag: 100 (I / I_nom - 1)}}, "worst": {output: (tag, pct)} (the largest |pct| over the seeds,
    its sign kept), "worst_pct": the largest |pct| of any output, "worst_output"}."""
    if "nom" not in currents:
        raise ValueError("no nominal die")
    seeds = [t for t in currents if t != "nom"]
    if not seeds:
        raise ValueError("no seeds")
    pct, worst = {}, {}
    for o in BIAS_OUTPUTS:
        i0 = currents["nom"][o]
        if not (math.isfinite(i0) and i0 > 0):
            raise ValueError("nominal %s current %r" % (o, i0))
        pct[o] = {t: (currents[t][o] / i0 - 1) * 100 for t in seeds}
        worst[o] = worst_of(pct[o])
    wo = max(BIAS_OUTPUTS, key=lambda o: abs(worst[o][1]))
    return {"pct": pct, "worst": worst, "worst_pct": abs(worst[wo][1]), "worst_output": wo}


def bias_measure(c, netlist_path, cells_path, folder, seeds=SEEDS):
    """Every die's bias outputs (one DC run, mm_bias_dc): {tag: {output: A}}."""
    name, deck, vecs = bias_deck(c, netlist_path, cells_path, seeds)
    spice.run(folder, name, deck)
    cols = read_table(pathlib.Path(folder) / (name + ".txt"), vecs)
    return bias_from_table(cols, [t for t, _ in dies(seeds)])


def full_scale(delays):
    """Full scale (s) from the delays of DTC_CODES (codes 0 and 255, in that order): delay(255)
    - delay(0), as benches/dtc.py figures() takes it; raises unless it is positive and under
    10 ns."""
    if len(delays) != len(DTC_CODES):
        raise spice.SimulationError("%d delays for codes %s" % (len(delays), DTC_CODES))
    if not all(math.isfinite(d) and 0 < d < 1e-8 for d in delays):
        raise spice.SimulationError("a delay outside 0..10 ns: %s" % (delays,))
    fs = delays[1] - delays[0]
    if not 0 < fs < 1e-8:
        raise spice.SimulationError("full scale %.4g s" % fs)
    return fs


def worst_full_scale(fs):
    """(tag, s) of the smallest full scale over the seeds of {tag: full scale} ("nom" left out)."""
    seeds = {t: v for t, v in fs.items() if t != "nom"}
    if not seeds:
        raise ValueError("no seeds")
    for t, v in seeds.items():
        if not (math.isfinite(v) and v > 0):
            raise ValueError("%s: full scale %r" % (t, v))
    t = min(sorted(seeds), key=lambda k: seeds[k])
    return t, seeds[t]


def keep_draws(text, cell, names):
    """TEXT (die_cells output) with delvtrand left only on the devices NAMES of subckt CELL (as
    the circuit names them; signoff's netlist writes them with an N prefix): the other devices
    of CELL run without a draw; every other subckt is kept as it is. Raises when a name of NAMES
    is not a drawn device of CELL."""
    out, inside, found = [], False, set()
    want = {n.lower() for n in names}
    for ln in text.splitlines():
        f = ln.split()
        if f[:1] == [".subckt"] and len(f) > 1:
            inside = f[1].lower() == cell.lower()
        elif f[:1] == [".ends"]:
            inside = False
        elif inside and f and "delvtrand=" in ln and is_transistor(ln):
            nm = f[0].lower()
            nm = nm[1:] if nm[:1] == "n" and nm[1:] in want else nm
            if nm in want:
                found.add(nm)
            else:
                ln = " ".join(x for x in f if not x.lower().startswith("delvtrand="))
        out.append(ln)
    if text.strip() and found != want and any("delvtrand=" in x for x in out):
        raise spice.SimulationError("%s: no drawn device %s" % (cell, ", ".join(
            sorted(want - found))))
    return "\n".join(out) + "\n"


def dtc_measure(c, netlist_path, folder, seeds=SEEDS, workers=DTC_WORKERS, errors=None):
    """Every die's DTC full scale at DTC_FCLK (s): the DTC bench's deck (benches/dtc.py
    run_codes: one warm-up trigger, then codes 0 and 255) with the die's drawn bias cell feeding
    its drawn DTC (mm_dtc_cells.sp: DTC_CELLS, the same draws as the other decks), one run a die
    (mm_dtc_TAG), WORKERS at once. Returns {tag: full scale}; a die whose run fails raises, or,
    with ERRORS (a dict), is left out and its error kept there under its tag."""
    import concurrent.futures
    from benches import dtc as dtcb
    text = pathlib.Path(netlist_path).read_text()
    parts = ["* dies of bench mismatch for the DTC runs (benches/mismatch.py)"]
    for tag, seed in dies(seeds):
        t, _ = die_cells(text, seed, c["vt_sigma"], tag, cells=DTC_CELLS)
        parts.append("* die %s (seed %s)\n%s" % (tag, seed, keep_draws(t, "dtc_" + tag,
                                                                        DTC_DRAWN)))
    cells_path = pathlib.Path(folder) / "mm_dtc_cells.sp"
    cells_path.write_text("\n".join(parts))

    def one(tag):
        d = dtcb.run_codes(c, netlist_path, folder, "mm_dtc_%s" % tag, list(DTC_CODES),
                           DTC_FCLK, cells=("bias_%s" % tag, "dtc_%s" % tag, cells_path))
        return full_scale(d)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        fut = {t: pool.submit(one, t) for t, _ in dies(seeds)}
        out = {}
        for t, f in fut.items():
            try:
                out[t] = f.result()
            except spice.SimulationError as e:
                if errors is None:
                    raise
                errors[t] = e
        return out


def bias_dtc_figures(cur, sp, fs):
    """[(name, value)] of the bias outputs (CUR, bias_spread SP) and the DTC full scales FS."""
    return bias_figures(cur, sp) + dtc_figures(fs)


def bias_figures(cur, sp):
    """bias_dtc_figures' part of the bias outputs."""
    out = []
    for t in cur:
        for o in BIAS_OUTPUTS:
            out.append(("%s_bias_%s_ua" % (t, o), cur[t][o] * 1e6))
    for o in BIAS_OUTPUTS:
        tag, v = sp["worst"][o]
        out += [("bias_spread_%s_pct" % o, v), ("bias_spread_%s_seed" % o, int(tag[1:]))]
    out.append(("bias_spread_pct", sp["worst_pct"]))
    return out


def dtc_figures(fs, complete=True):
    """bias_dtc_figures' part of the DTC full scales FS; with COMPLETE False (a die's DTC run
    failed) each die's figure alone, no worst over a part of the dies."""
    out = []
    for t, v in fs.items():
        out.append(("%s_dtc_full_scale_ps" % t, v * 1e12))
    if not complete:
        return out
    tag, v = worst_full_scale(fs)
    out += [("dtc_full_scale_ps", v * 1e12), ("dtc_full_scale_seed", int(tag[1:])),
            ("dtc_full_scale_nom_ps", fs["nom"] * 1e12)]
    return out


# ---------------------------------------------------------------------------------------------
# the balance trim on each die, and the code the calibration's rule ends on
# ---------------------------------------------------------------------------------------------
# The trim's segments (circuits/cp.sp): add segments k = 0..4 (bal_k = 1: idle into vss, so the
# balance loop, which holds the idle current into xj at the nmos side's, raises every source by
# 1 / (1 - a_k)), and the subtract segment (bal5 = 0: its up current into vss, a5 of the up
# current). With a_k each segment's share of the up current at the mid code on the die (its own
# draws), the up current at code b against the mid code's is
#   (1 - (1 - b5) a5) / (1 - sum_k<5 b_k a_k)          (trim_ratio)
# a_k is read from the codes with one bit changed (TRIM_PROBES), and the model is checked at
# TRIM_CHECKS against the die's own measured current (within TRIM_MODEL_TOL).
TRIM_PROBES = (33, 34, 36, 40, 48, 0)   # bits 0..4 set, and bit 5 cleared, each alone
TRIM_CHECKS = (31, 63)                  # every add bit with and without the subtract segment
TRIM_MODEL_TOL = 0.5                    # %, of the up current, model against measured: 0.5 % of
                                        # the up current moves the lock by 0.17 to 0.23 ps (35 to
                                        # 46 ps up pulses), a tenth of a DTC LSB; an additive
                                        # reading of the segments misses code 63 by 1.8 %. At tt the
                                        # dies' misses were 0.099 % at most (code 31, seed 8)
TRIM_WORKERS = 2
DTC_CODES_FS = 255                      # full scale = DTC_CODES_FS LSBs (codes 0 .. 255)


def trim_deck(c, netlist_path, cells_path, seeds, code, bal):
    """(name, deck): the up and idle copies of every die at trim code BAL, pump code CODE, vctrl
    LOCK_VCTRL_V (and one DC_STEP above it: a two-point sweep)."""
    v = (LOCK_VCTRL_V, round(LOCK_VCTRL_V + 0.0025, 6))
    return dc_deck(c, netlist_path, cells_path, seeds, code, v, bal=bal, sides="u",
                   name="mm_trim_b%02d" % bal)


def trim_measure(c, netlist_path, cells_path, folder, seeds, code, workers=TRIM_WORKERS):
    """{tag: {bal: i_up (A) at LOCK_VCTRL_V}} for the mid code, TRIM_PROBES and TRIM_CHECKS: one
    DC run a code (mm_trim_bBB), WORKERS at once."""
    import concurrent.futures
    tags = [t for t, _ in dies(seeds)]

    def one(bal):
        name, deck = trim_deck(c, netlist_path, cells_path, seeds, code, bal)
        spice.run(folder, name, deck)
        cols = read_table(pathlib.Path(folder) / (name + ".txt"),
                          ["i(vmu%s)" % t for t in tags])
        j = int(np.argmin(np.abs(cols["x"] - LOCK_VCTRL_V)))
        if abs(cols["x"][j] - LOCK_VCTRL_V) > 1e-6:
            raise spice.SimulationError("%s: no point at %g V" % (name, LOCK_VCTRL_V))
        out = {}
        for t in tags:
            v = float(cols["i(vmu%s)" % t][j])
            if not (math.isfinite(v) and v > 0):
                raise spice.SimulationError("%s: die %s up current %r A" % (name, t, v))
            out[t] = v
        return out
    codes = (BAL_MID,) + TRIM_PROBES + TRIM_CHECKS
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        got = dict(zip(codes, pool.map(one, codes)))
    return {t: {b: got[b][t] for b in codes} for t in tags}


def segment_shares(i_up):
    """{k: a_k} (k = 0..5) of one die from {bal: i_up} at the mid code and TRIM_PROBES: a_k = 1 -
    i(32) / i(32 + 2^k) for the add segments, a5 = 1 - i(0) / i(32). Raises SimulationError when
    a code is missing or a share is not in 0..1."""
    need = (BAL_MID,) + TRIM_PROBES
    miss = [b for b in need if b not in i_up]
    if miss:
        raise spice.SimulationError("trim: no up current at code(s) %s" % miss)
    for b in need:
        if not (math.isfinite(i_up[b]) and i_up[b] > 0):
            raise spice.SimulationError("trim: up current %r A at code %d" % (i_up[b], b))
    i0 = i_up[BAL_MID]
    a = {k: 1.0 - i0 / i_up[BAL_MID + (1 << k)] for k in range(5)}
    a[5] = 1.0 - i_up[0] / i0
    bad = {k: v for k, v in a.items() if not 0 < v < 1}
    if bad:
        raise spice.SimulationError("trim: segment shares %s are not in 0..1 (a code that does "
                                    "not move the up current its way)" % bad)
    return a


def trim_ratio(a, bal):
    """i_up(bal) / i_up(mid code) from the segment shares A (segment_shares)."""
    bal = int(bal)
    if not 0 <= bal < 1 << BAL_BITS:
        raise ValueError("balance trim code %r" % (bal,))
    x = 1.0 - sum(a[k] for k in range(5) if (bal >> k) & 1)
    u = 1.0 - (0.0 if (bal >> 5) & 1 else a[5])
    return u / x


def check_trim_model(a, i_up, codes=TRIM_CHECKS, tol=TRIM_MODEL_TOL):
    """{bal: model - measured (% of measured)} at CODES; raises SimulationError beyond TOL."""
    out = {}
    for b in codes:
        if b not in i_up:
            raise spice.SimulationError("trim: no up current at check code %d" % b)
        e = (trim_ratio(a, b) * i_up[BAL_MID] / i_up[b] - 1) * 100
        out[b] = e
        if not abs(e) <= tol:
            raise spice.SimulationError("trim: the segment model misses code %d by %+.3f %% "
                                        "(at most %.2f %%)" % (b, e, tol))
    return out


def lock_at_code(lock_s, slope, w_up, i_up_mid, ratio):
    """The lock point (s, as an fb advance) at a trim code whose up current is RATIO times the mid
    code's: the charge a cycle near the lock is slope (a - lock) (SLOPE in C/s, negative), and the
    trim adds (ratio - 1) i_up_mid w_up to it (the up pulse of width W_UP carries the change), so
    the zero moves by (ratio - 1) i_up_mid w_up / |slope| (more up current: fb earlier)."""
    if not (slope < 0 and w_up > 0 and i_up_mid > 0 and math.isfinite(lock_s)):
        raise spice.SimulationError("lock at code: slope %r, up width %r, up current %r" % (
            slope, w_up, i_up_mid))
    return lock_s + (ratio - 1.0) * i_up_mid * w_up / -slope


def cal_walk(dist, start=BAL_MID, lo=0, hi=(1 << BAL_BITS) - 1):
    """The calibration's rule (rtl/rudi_bal.sv, model/ctrl.py _bal) on a die whose lock point sits
    DIST(bal) (s) from early's threshold (lock - threshold, as fb advances; > 0: fb locks ahead of
    the threshold, early reads 1). Noiseless: a window's early mean is 1 for dist > 0, 0 for < 0
    and 1/2 at a tie; the rule steps bal - 1 when the mean is above 1/2, + 1 below, and ends at a
    tie ("done"), when the step would leave lo..hi ("reach": cal_end), or at the first window
    whose sign reverses the last step's ("cycle": the rule ends there, on the code past the
    threshold; with noise a window near the crossing may end it on the code before, so both are
    kept). Returns {"code": of the two codes either side of the threshold, the one farther from
    it (a bound on where the rule ends), "codes": the two, "end", "path"}."""
    b = int(start)
    path = [b]
    prev_dir = 0
    while True:
        d = float(dist(b))
        if not math.isfinite(d):
            raise ValueError("distance at code %d is %r" % (b, d))
        mean = 1.0 if d > 0 else (0.0 if d < 0 else 0.5)
        if 0.25 <= mean <= 0.75:
            return {"code": b, "codes": (b,), "end": "done", "path": path}
        step = -1 if mean > 0.5 else 1
        if prev_dir and step != prev_dir:
            pair = (path[-2], b)
            worst = max(pair, key=lambda x: (abs(dist(x)), x))
            return {"code": worst, "codes": pair, "end": "cycle", "path": path}
        if not lo <= b + step <= hi:
            return {"code": b, "codes": (b,), "end": "reach", "path": path}
        prev_dir = step
        b += step
        path.append(b)


def calibrate_die(d, i_up_codes, lsb_s):
    """One die after the calibration's rule: D the die's figures (threshold_s, lock_s,
    lock_slope_a_per_s, w_up_s), I_UP_CODES {bal: i_up (A)} from trim_measure, LSB_S the die's
    DTC LSB (s). Returns {"code", "end", "codes", "shares", "model_err_pct", "early_minus_lock_s"
    (threshold - lock at that code), "lsb_s", "lsb" (|that| / LSB_S), "step_s" (the lock's move a
    code near the mid code, mean of 31 -> 32 and 32 -> 33)}."""
    if not (math.isfinite(lsb_s) and lsb_s > 0):
        raise spice.SimulationError("DTC LSB %r s" % (lsb_s,))
    a = segment_shares(i_up_codes)
    err = check_trim_model(a, i_up_codes)
    i0 = i_up_codes[BAL_MID]

    def lock(b):
        return lock_at_code(d["lock_s"], d["lock_slope_a_per_s"], d["w_up_s"], i0,
                            trim_ratio(a, b))

    def dist(b):
        return lock(b) - d["threshold_s"]
    w = cal_walk(dist)
    eml = d["threshold_s"] - lock(w["code"])
    return {"code": w["code"], "end": w["end"], "codes": w["codes"], "shares": a,
            "model_err_pct": err, "early_minus_lock_s": eml, "lsb_s": lsb_s,
            "lsb": abs(eml) / lsb_s, "step_s": 0.5 * (lock(BAL_MID + 1) - lock(BAL_MID - 1))}


def cal_figures(cal, complete=True):
    """[(name, value)] from {tag: calibrate_die(...)} ("nom" and seeds): each die's code, early -
    lock at it (ps and LSB) and the lock's step a code; the worst seed's |early - lock| in LSB
    (worst_early_lock_cal_lsb, the row mm_early_lock_after_cal), in ps, and its seed. COMPLETE
    False (a die without its DTC LSB): each die's figures alone, no worst over a part of the
    dies."""
    out = []
    for t, r in cal.items():
        out += [(t + "_cal_code", r["code"]), (t + "_cal_reach_end", int(r["end"] == "reach")),
                (t + "_early_minus_lock_cal_ps", r["early_minus_lock_s"] * 1e12),
                (t + "_early_minus_lock_cal_lsb", r["lsb"]),
                (t + "_dtc_lsb_ps", r["lsb_s"] * 1e12),
                (t + "_cal_step_ps", r["step_s"] * 1e12),
                (t + "_trim_model_err_pct", max((abs(v) for v in r["model_err_pct"].values()),
                                                default=0.0))]
    if not complete:
        return out
    seeds = {t: r["lsb"] for t, r in cal.items() if t != "nom"}
    k, v = worst_of(seeds)
    kps, vps = worst_of({t: cal[t]["early_minus_lock_s"] for t in seeds})
    out += [("worst_early_lock_cal_lsb", abs(v)), ("worst_early_lock_cal_lsb_seed", int(k[1:])),
            ("worst_early_lock_cal_ps", abs(vps) * 1e12),
            ("worst_early_lock_cal_ps_seed", int(kps[1:])),
            ("cal_reach_ends", sum(int(r["end"] == "reach") for t, r in cal.items()
                                   if t != "nom"))]
    return out


def main():
    t0 = time.time()
    try:
        c = spice.corner()
    except spice.SimulationError as e:
        print("error: %s" % e, file=sys.stderr)
        return 2
    errors = []
    try:
        res = measure(c, c["netlist"], c["dir"])
        figs = figures(res) + settle_figures(res)
        cpu0 = res["cpu_s"]
        cur = bias_measure(c, c["netlist"], pathlib.Path(c["dir"]) / "mm_cells.sp", c["dir"])
        figs += bias_figures(cur, bias_spread(cur))
        # a die's failed DTC run fails the bench, after the figures it leaves measurable
        dtc_err = {}
        fs = dtc_measure(c, c["netlist"], c["dir"], errors=dtc_err)
        figs += dtc_figures(fs, complete=not dtc_err)
        errors += ["die %s: %s" % (t, e) for t, e in sorted(dtc_err.items())]
        trim = trim_measure(c, c["netlist"], pathlib.Path(c["dir"]) / "mm_cells.sp", c["dir"],
                            res["seeds"], res["early_code"])
        cal = {}
        for t in res["dies"]:
            if t not in fs:
                continue
            try:
                cal[t] = calibrate_die(res["dies"][t], trim[t], fs[t] / DTC_CODES_FS)
            except spice.SimulationError as e:
                raise spice.SimulationError("die %s: %s" % (t, e))
        res["cal"] = cal
        figs += cal_figures(cal, complete=not dtc_err)
        res["cpu_s"] = run_cpu_s(c["dir"])
        figs.append(("bias_dtc_cpu_minutes", (res["cpu_s"] - cpu0) / 60))
    except (spice.SimulationError, Fail, ValueError) as e:
        print("error: %s" % e, file=sys.stderr)
        return 1
    bad = [k for k, v in figs if not math.isfinite(v)]
    if bad:
        print("error: not finite: %s" % ", ".join(bad), file=sys.stderr)
        return 1
    print("note: schematic, corner %s; delvtrand sigma vt_sigma / sqrt(fins) on every transistor "
          "of cp, bias and pfd (%d devices), seeds %s and the nominal die; vctrl %.3f V, pump code "
          "%d" % (c["name"], res["sigma"]["devices"], ",".join(map(str, res["seeds"])),
                  res["lock_vctrl_v"], res["early_code"]))
    pf = ROOT / "model" / "params" / ("%s.json" % c["name"])
    if pf.exists() and c["wires"] == 1:
        chk = nominal_check(res, json.loads(pf.read_text()))
        print("note: nominal die against the committed model/params/%s.json (a note, not read "
              "by any figure): i_up %+.3f %%, i_dn %+.3f %%, early threshold %+.3f ps" % (
                  c["name"], chk["i_up_pct"], chk["i_dn_pct"], chk["threshold_ps"]))
    for k, v in figs:
        print("%s = %.6g" % (k, v))
    print("cpu_minutes = %.3f" % (res["cpu_s"] / 60))
    print("bench_minutes = %.3f" % ((time.time() - t0) / 60))
    (pathlib.Path(c["dir"]) / "mismatch.json").write_text(json.dumps(
        {k: v for k, v in res.items() if k != "worst"}, indent=1, default=str) + "\n")
    for e in errors:
        print("error: %s" % e, file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
