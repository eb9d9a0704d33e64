#!/usr/bin/env python3
"""Bench `loop`: the closed loop on transistors, fractional mode, at the corner that signoff gives.

Run by signoff as a command bench (every block in `cell`):
    signoff sim signoff/rudi.toml loop --corner tt

What it does, in order, all in its own $SIGNOFF_DIR and all at this corner:
1. Presets from this corner's block measurements: the VCO band nearest the target frequency at
   mid vctrl (a search over the bands, benches/vco.py tuning_curves, which are monotone: a higher
   band code is a lower band), the lock band's tuning curve (five vctrl points; the preset vctrl
   and the VCO gain come from it), the settled levels of the blocks' bias filters (the DC
   operating point of the bias cell with the VCO, the DTC and the pump, with the pump decks'
   rshunt in that deck alone: at DC no current flows in a filter's resistor; the whole macro's
   operating point failed at tt and ff_cold: filter_levels), the filters' droop while the
   bias cell starts (one run of the bias cell with the VCO, the DTC and the pump from the DC
   levels, the bias enabled when the logic enables it: the droop read at its lowest point,
   where the bias is back, and the time from which the bias inputs stay within FILTER_TOL_V of
   their DC levels; the run fails if either does not come within BIAS_START_MAX_NS;
   docs/notes/loop-bias-start.md), the pump's currents at the balance trim's mid code and the
   codes either side (its step a code, for the model), the DTC's LSB (benches/dtc.py
   code_delays at the loop's output frequency, codes 0, 64, 128, 192, 255, a least-squares
   line; the gain word is one VCO period
   in LSB, to the GAIN register's 7 fraction bits, as a trimmed loop holds it) and the pump's
   currents (dc sweeps, for the model). Nothing is read from another bench's run.
2. Pass 1, open loop (cp_en = 0): the whole macro with the cosimulated logic; gives the output
   frequency at the preset vctrl (then corrected by the measured gain; read from AFTER_BACK_NS
   after the later of the filters' return and the bias inputs' settling, as the droop run gives
   them, with the filters checked within
   FILTER_TOL_V of their DC levels from there to the pass's end), the phase of the feedback
   edges, the reference receiver's delay, the PFD's reset pulse and the divider's clock-to-div
   delay (for the model).
3. Pass 2, the closed loop, started so that the first compared reference edge comes
   START_ERROR_PS after its feedback edge (at least MIN_START_ERROR_PS is required). It runs
   SETTLE_FIXED + LAST reference cycles from that edge. Beside it the bench prints the loop
   model's plan (settle_plan; model/step.py, from this run's presets and pass 1's measurements,
   started as pass 2 starts): the first cycle from which the model's error stays within
   SETTLE_LSB DTC LSB through the LAST cycles, with and without a vctrl offset at the enable that
   leaves the filter's slow mode (the zero's pole: a tail of about a hundred cycles after a phase
   step) unexcited; and whether the transistor trajectory's mean over the window's first 10
   cycles lies within that band (window_open_settled). Settling by the model's count and the
   offset are studies (RUDI_LOOP_SETTLE_CYCLES=model, RUDI_LOOP_SLOW_PRESET=1; with the first the
   run fails when the window opens outside the band): docs/notes/loop-settling.md has their runs
   and why the sign-off bench does not take them yet.
   With rudi_ctrl (the controller, rtl/rudi_ctrl_cosim.sv, the default when it is there): its
   reset is released before the supply is up, and four register writes from a d_source file
   (CTRL open: bias on; GAIN: the preset gain word; WIN: the lock detector's window of
   WIN_CYCLES, so that its lock flag can rise inside the run; CTRL open for pass 1, direct for
   pass 2) start it; in pass 2 cp_en rises at the 4th reference edge after the last write, one
   period before the first compared edge. The last write comes start_gap reference periods
   later than the one after the WIN write when the pump's enable would otherwise reach the
   blocks before AFTER_BACK_NS after the bias is up and the filters are back (the droop run's
   times; both passes keep that schedule); pass 2 checks the filters at their DC levels at the
   enable. Both passes keep the same reference phase through that start, and pass 2 then moves
   the reference's phase smoothly by the shift that sets the initial error
   (docs/notes/loop-ctrl-start.md). The VCO's and DTC's bias filters are preset by .ic so that
   they are at their DC levels when the bias cell is up again after the logic turns it on
   (the DC level plus the droop).
   With rudi_accum (RUDI_LOOP_LOGIC=accum): the bench drives the other logic levels, cp_en rises
   half a reference period before the first compared edge, and the reference's phase is set from
   the start.
4. Figures from the edges (model/measure.py): phase_error_ps, the largest |ref - fb| over the
   last LAST (50) reference cycles; freq_error_ppm, |mean output frequency over them / (N.f fref)
   - 1|; initial_phase_error_ps at the first compared edge; for each bias filter, its input's
   mean over those cycles and its own drift across them (bias_filter_*_drift_mv); the
   trajectory's mean over the window's first and last 10 cycles; the time of rudi_ctrl's lock
   flag from the first compared edge.
5. The logic's timing in the run: every change of a logic output (the dac_bridge outputs, the
   balance word bal0..bal5 among them) must
   follow an edge of its clock by at most LOGIC_LATE_PS, and the words the blocks saw must be the
   logic's Python mirror's (model/ctrl.py RudiCtrl, or model/loop.py Accumulator) replayed on the
   run's own edges: a clock edge lost or taken late by d_cosim fails the bench
   (docs/notes/loop-cosim-timing.md). The balance word the pump saw: its value at the run's
   end and the time of its last change (bal_word_end, bal_last_change_ns), and its changes.
6. model_agreement: the model (model/step.py model_step_trajectory) from the same presets,
   initial error and this run's measured parameters, the pump's balance word moved as the logic
   moved it in the run (cp.bal_step, the trim's step a code measured here; bal_changes from the
   first compared edge); step_mismatch_pct, the largest difference
   of the two phase-error trajectories over every compared cycle, as a percent of the initial
   error (model/step.py step_mismatch_pct).

Every analog block is transistors in pass 1 and pass 2. The logic runs under d_cosim (Icarus);
its clocks (fb, and ref for rudi_ctrl) and early come from the macro through adc_bridges (in_low
= in_high). Every logic signal that enters an analog block (n0..n4, code0..7, dtc_en, cp_en,
hold, icp0, icp1, bias_en, bal0..5, band0..3) comes out of a dac_bridge into a driver of kit
transistors (benches/drivers.sp: lg_drv1, one inverter fed with the inverted level, and
lg_drv_band for the band lines), so that no bridge drives a block: no critical edge passes
through a bridge. The macro's ports are read from circuits/rudi.sp and connected by name. The
pump's balance trim bal0..bal5 comes from rudi_ctrl's bal (rudi_ctrl_cosim's bal_o, CTRL_OUT);
with rudi_accum, which has no calibration, the bench holds it at its mid code 32 (BAL_LEVELS)
through the same bridge and lg_drv1. With rudi_accum (a study) the bias is on from the supply
and pass 1 reads from 3 ns: the bias is not up then, and the bench fails at pass 1's filter
check.

`--behavioural pfd,cp,...` (outside signoff, for studies) swaps named blocks for
circuits/behavioural/; such a run is never a sign-off figure and says so. Studies may also set
RUDI_LOOP_MAX_STEP, RUDI_LOOP_OPTIONS (extra .option settings), RUDI_LOOP_SETTLE_CYCLES,
RUDI_LOOP_SLOW_PRESET=1 and the other RUDI_LOOP_* variables below. Under signoff (SIGNOFF_DIR
set) the bench refuses to run with --behavioural, RUDI_BEHAVIOURAL or any RUDI_LOOP_* variable
set: no sign-off figure comes from a study setting.

Time step, cycles and the presets' lengths: docs/notes/loop-bench-cpu.md gives the measured
comparisons behind MAX_STEP, SETTLE_CYCLES and the preset runs.

`--mode int` (bench `loop_int`: signoff sim signoff/rudi.toml loop_int --corner tt) is the same
bench in integer mode: N = INT_NINT = 14 (3.5 GHz at 250 MHz), the DTC off. The four writes are
CTRL open with frac = 0 (bias on, dtc_en = 0), RATE = 14 << 8 (the reset rate is 14.375), WIN and
CTRL direct with frac = 0; GAIN is not written (the gain word is not used with the DTC off, and the
register keeps its reset value). Everything else is as above: the presets (the DTC's LSB and gain
word are still measured and printed, unused), both passes, the figures, the logic's timing and
mirror checks, and the model's step from the same presets with frac = 0 (model/step.py runs its
accumulator with the DTC on; at frac = 0 its code is 0 at every edge, a constant delay, which
moves every feedback edge alike and so leaves the trajectory as the DTC's bypass would).
Integer mode adds: the DTC's integer-mode (bypass) delay and its code-0 delay at 3.5 GHz from
the dtc bench's runs (benches/dtc.py bypass_delay and code_delays), and their difference,
preset_dtc_int_mode_step_ps, the step of the feedback edge at a change of mode; and a check
that the words the blocks saw over the whole closed-loop pass were integer mode (n = 14,
code 0 from the pump's enable on, dtc_en = 0 from the reset on: int_mode_word_off_ns,
int_mode_dtc_en_on_ns, both 0 or the bench fails).
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches import study  # noqa: E402
from model import measure  # noqa: E402
from model.loop import Accumulator  # noqa: E402
# benches/vco.py imports spice as `spice` from its own folder, which it puts first on sys.path:
# the same module object is given to it, and the path is put back (benches/ holds a model.py)
sys.modules.setdefault("spice", spice)
_path = list(sys.path)
from benches import vco as vco_bench  # noqa: E402
sys.path[:] = _path
from benches import dtc as dtc_bench  # noqa: E402

# The operating point of the loop: N = 14 + 96/256 = 14.375, 3.59375 GHz.
NINT = 14
FRAC = 96                  # in 1/256
# --mode int: N = 14, 3.5 GHz, the middle of the 3.0 to 4.0 GHz range, the reset value of RATE's
# nint and the integer next to the fractional bench's 14.375, so that both run on neighbouring
# bands of the same part of the VCO's range and their figures compare
INT_NINT = 14
MODE = "frac"              # "frac" or "int" (main sets it from --mode)
LAST = 50                  # reference cycles over which the lock figures are taken
# Reference cycles of pass 2 before those LAST (the settling). The sign-off bench takes
# SETTLE_FIXED, the count of the clean-clone CI runs that met the lock rows within the bench's
# time limit; it prints beside it the model's own prediction at this corner (settle_plan: the
# first cycle from which the model's trajectory, started as pass 2 starts, stays within
# SETTLE_LSB DTC LSB through the whole window) and the transistor trajectory's mean over the
# window's first and last 10 cycles, with window_open_settled = 1 when the first lies within that
# band. The model's count, with the slow-mode preset below, settled tt and ss_hot but not ff_cold
# and took pass 2 past the bench's time limit on a loaded machine (docs/notes/loop-settling.md):
# it is a study (RUDI_LOOP_SETTLE_CYCLES=model, refused under signoff, as is a fixed count
# RUDI_LOOP_SETTLE_CYCLES=N); with it the run fails when the window opens outside the band.
SETTLE_FIXED = 25
_SETTLE_ENV = os.environ.get("RUDI_LOOP_SETTLE_CYCLES", "")
SETTLE_CYCLES = ("model" if _SETTLE_ENV == "model" else int(_SETTLE_ENV) if _SETTLE_ENV
                 else SETTLE_FIXED)
SETTLE_LSB = 3.0           # the settled band, in DTC LSB (the corner's measured LSB)
SETTLE_MAX = 150           # the model's trajectory is run this many cycles past LAST at most
SETTLE_MIN = 10            # never fewer settling cycles (the mean check needs 10 before the window)
START_ERROR_PS = 60.0      # aimed phase error at the first compared edge: 52 ps before, but
                           # with the phase buffers' clock chain the start landed at 43.2 ps (tt)
                           # and 44.3 ps (ss_hot), under the minimum, and 51.85 ps (ff_cold)
                           # (docs/notes/loop-start-aim.md)
MIN_START_ERROR_PS = 45.0  # the run fails if it started with less
# The slow tail of the step response (the filter zero's pole) is the charge the pump puts on C1
# while the fast part of the response runs; its size follows the step. The closed loop starts
# with vctrl offset by the model's slow_mode_offset at the pump's enable (model/step.py: the
# offset at which the model's mean error over cycles SLOW_SPAN is 0), so that the tail is left
# unexcited and the loop settles in tens of cycles rather than a hundred; the model's trajectory
# for the comparison starts with the same offset. It is a study (RUDI_LOOP_SLOW_PRESET=1, refused
# under signoff): at ff_cold the start landed 17 ps over its aim and the offset, sized for the
# aim, left a third of the tail in (docs/notes/loop-settling.md). The sign-off bench starts with
# no offset.
SLOW_PRESET = os.environ.get("RUDI_LOOP_SLOW_PRESET", "0") == "1"
SLOW_SPAN = (40, 80)
WIN_CYCLES = 8             # the lock detector's window (WIN[7:0], reference cycles; its reset, 64,
                           # with 4 good windows, would need 256 cycles and the flag could not rise
                           # inside the run): written before the closed loop starts
T_ENABLE_NS = 12.0         # rudi_accum: about when the pump is enabled (half a period before the
                           # first compared edge)
MAX_STEP = os.environ.get("RUDI_LOOP_MAX_STEP", "3p")   # trap, the macro passes (loop-bench-cpu.md)
PRESET_STEP = "2p"         # the block runs of the presets (the VCO's at 4 ps failed at tt)
GAIN_FRACTION = 128        # the GAIN register's 7 fraction bits (docs/registers.md, GAIN and LMS)
GAIN_SCALE = float(os.environ.get("RUDI_LOOP_GAIN_SCALE", "1"))   # studies only: the gain word's
                           # scale against one VCO period in static LSB (docs/notes/loop-fractional-ripple.md)
# Newton's tolerances of the macro passes: reltol 2e-3, abstol 1 nA, vntol 10 uV (ngspice's
# defaults 1e-3, 1 pA, 1 uV; the pump's currents are tens of uA and the nodes swing 0.7 V): 7 %
# fewer iterations, 10 % less CPU over the first 40 ns of pass 2 at tt, every fb, ref and ck0 edge
# within 0.13 ps of the default run's (docs/notes/loop-bench-cpu.md, "Tolerances")
# vntol 100 uV and KLU: 3 % and 1 % less CPU at tt with the edges within 0.035 ps and identical
# (docs/notes/loop-bench-cpu.md, "Settled before judged")
TOLERANCES = "reltol=2e-3 abstol=1e-9 vntol=1e-4 klu"
OPTIONS = os.environ.get("RUDI_LOOP_OPTIONS", "")        # extra .option settings, for studies
VCTRL_MID = 0.35           # the band search's vctrl
VCTRL_CURVE = (0.25, 0.30, 0.35, 0.40, 0.45)   # the lock band's curve (preset, gain, model)
ICP_CODE = int(os.environ.get("RUDI_LOOP_ICP", "0"))   # pump-current code icp1 icp0 (accum)
# the logic cosimulated: rudi_ctrl (the controller) when its files are there, else rudi_accum;
# RUDI_LOOP_LOGIC=accum for studies
LOGIC = os.environ.get("RUDI_LOOP_LOGIC") or (
    "ctrl" if (ROOT / "rtl" / "rudi_ctrl_cosim.sv").exists() else "accum")
COSIM_DELAY = os.environ.get("RUDI_LOOP_COSIM_DELAY", "1p")
                           # d_cosim's output delay: the logic's clock-to-output
# The 19 logic lines but the band lines are driven by one inverter of kit transistors (lg_drv1,
# benches/drivers.sp) from a bridge that gives the inverted level, as a logic cell's output stage
# drives a line: 38 devices fewer than two-stage drivers (docs/notes/loop-bench-cpu.md). The
# band lines keep lg_drv_band (a fanout of 4 into the VCO's band capacitors). Those lines' saved
# levels are the lines themselves (saved_node).
LOGIC_LATE_PS = 60.0       # latest a logic output may change after the fb edge that clocked it
POINTS_PER_MAX_STEP = 4    # step-count guard of the macro passes: at most this many time points
                           # a maximum step of the run (ngspice `stop after`, benches/spice.py
                           # run()); the passes take 1.0 to 1.1 (docs/notes/loop-bench-cpu.md)

BLOCKS = ("pfd", "cp", "lpf", "vco", "mmd", "dtc", "bias", "phase_buf")
# the macro's logic inputs, each from a dac_bridge through a driver of kit transistors
LOGIC_INPUTS = (["band%d" % k for k in range(4)] + ["n%d" % k for k in range(5)]
                + ["code%d" % k for k in range(8)]
                + ["dtc_en", "cp_en", "hold", "icp0", "icp1", "bias_en"]
                + ["bal%d" % k for k in range(6)])
# the pump's balance trim bal0..bal5 (bal5 the MSB): rudi_ctrl drives it (its bal output, the
# last six output nodes of rudi_ctrl_cosim, its port bal_o: CTRL_OUT); with rudi_accum, which
# has no balance calibration, the bench holds it at its mid code, 32 (bal5 high, the rest low: the
# nominal balance), through the same bridge and lg_drv1 as the logic's static lines
BAL_MID = 32
BAL_LEVELS = {"bal%d" % k: (BAL_MID >> k) & 1 for k in range(6)}
ANALOG_PORTS = ["vdd", "vss", "ref", "fb", "early"] + ["ck%d" % k for k in range(8)]
# rudi_ctrl_cosim's outputs dout[26:0] and bal_o[5:0], their XSPICE nodes first to last (a port's
# first node is its top bit: rtl/rudi_ctrl_cosim.sv), as the bench's digital nets d_NAME
CTRL_OUT = (["band%d" % k for k in (3, 2, 1, 0)] + ["n%d" % k for k in (4, 3, 2, 1, 0)]
            + ["code%d" % k for k in range(7, -1, -1)]
            + ["icp1", "icp0", "dtc_en", "cp_en", "hold", "bias_en", "lock", "lol", "sfail", "trim"]
            + ["bal%d" % k for k in range(5, -1, -1)])
CTRL_OUT_FIELDS = (("band", 4), ("n", 5), ("code", 8), ("icp", 2), ("dtc_en", 1), ("cp_en", 1),
                   ("hold", 1), ("bias_en", 1), ("lock", 1), ("lol", 1), ("search_fail", 1),
                   ("trim_done", 1), ("bal", 6))   # dout's fields, top bit first


def ctrl_out_fields(bits):
    """{field: value} of rudi_ctrl_cosim's outputs from their node levels in CTRL_OUT order
    (bits[0] is dout[26], its top bit; the last six bal_o[5:0]): band, n, code, icp, the flags,
    bal. A wrong count, or a level not 0 or 1, raises ValueError."""
    bits = list(bits)
    if len(bits) != len(CTRL_OUT) or any(b not in (0, 1) for b in bits):
        raise ValueError("%d levels %r, not %d bits" % (len(bits), bits, len(CTRL_OUT)))
    out, k = {}, 0
    for name, w in CTRL_OUT_FIELDS:
        v = 0
        for b in bits[k:k + w]:
            v = 2 * v + b
        out[name], k = v, k + w
    return out


def netlist_text(c, behavioural):
    """The cells' netlist, with the named blocks replaced by their behavioural stand-ins."""
    text = pathlib.Path(c["netlist"]).read_text()
    for name in behavioural:
        pat = re.compile(r"^\.subckt\s+%s\b.*?^\.ends\b[^\n]*\n" % re.escape(name),
                         re.M | re.S | re.I)
        text, n = pat.subn("", text)
        beh = ROOT / "circuits" / "behavioural" / (name + ".sp")
        if not beh.exists():
            raise spice.SimulationError("no behavioural stand-in for %s" % name)
        text += "\n" + beh.read_text()
    return text


def subckt_ports(path, name):
    """The port list of `.subckt NAME` in a SPICE file (continuation lines joined)."""
    text = pathlib.Path(path).read_text()
    lines, out = text.splitlines(), []
    for k, line in enumerate(lines):
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1].lower() == name:
            out = f[2:]
            for nxt in lines[k + 1:]:
                if nxt.startswith("+"):
                    out += nxt[1:].split()
                else:
                    break
            return [p.lower() for p in out if "=" not in p]
    raise spice.SimulationError("no .subckt %s in %s" % (name, path))


def band_driver():
    """lg_drv_band when benches/drivers.sp has it, else lg_drv (and the bench says so)."""
    text = (ROOT / "benches" / "drivers.sp").read_text().lower()
    return "lg_drv_band" if re.search(r"^\.subckt\s+lg_drv_band\b", text, re.M) else "lg_drv"


def header_lines(c, netlist_path, macro=False):
    """The includes and options of a deck; macro: a pass of the whole macro (TOLERANCES)."""
    return [
        ".include %s" % c["header"],
        ".include %s" % netlist_path,
        ".include %s" % (ROOT / "benches" / "lanes.sp"),
        ".include %s" % (ROOT / "benches" / "drivers.sp"),
        ".option method=trap" + ((" " + TOLERANCES) if macro else "")
        + ((" " + OPTIONS) if OPTIONS else ""),
    ]


def logic_level(bit, vdd):
    return "%g" % (vdd if bit else 0.0)


# ---------------------------------------------------------------------------------------------
# 1. Presets from this corner's blocks
# ---------------------------------------------------------------------------------------------

FILTER_BLOCKS = ("vco", "dtc", "cp")   # blocks whose bias mirror may sit behind an RC filter


def filter_nodes(cells):
    """The blocks of FILTER_BLOCKS whose subcircuit has a node `ibf` (a bias filter of about
    half a microsecond, which a run that starts from a dead supply would still be charging)."""
    out = []
    for blk in FILTER_BLOCKS:
        m = re.search(r"^\.subckt\s+%s\b.*?^\.ends" % blk, cells, re.M | re.S | re.I)
        if m and re.search(r"\bibf\b", m.group(0)):
            out.append(blk)
    return out


# The bias cell (circuits/bias.sp, a beta multiplier sized for per-fin mismatch) starts from a
# supply ramp or an enable in about 10 to 17 ns (1 ns for the cell before): a run that reads the
# filters' levels a few ns after the supply reads its start (at tt the VCO's bias input read
# 0.0788 then 0.0733 V at 3 and 4 ns, against 0.419 V settled). The settled levels come from one
# DC operating point of the bias cell and its blocks (dc_blocks_deck): at DC no current flows in
# a filter's resistor, so each filter node sits at its block's bias input.
FILTER_TOL_V = 0.5e-3       # a bias input within this of its DC level is settled
BIAS_START_MAX_NS = 30.0    # the droop run lasts this long after the bias is enabled: a bias
                            # cell not up and settled within it fails the bench (10 to 17 ns seen)
SETTLED_SPAN_NS = 5.0       # the bias input must stay within FILTER_TOL_V of its DC level for
                            # at least this long before the droop run's end
AFTER_BACK_NS = 1.0         # what a pass measures starts this long after the filters are back
# the DTC codes whose delays (benches/dtc.py code_delays, at the loop's output frequency) give the
# LSB by a least-squares line: both ends and three between, across the range the loop uses
DTC_CODES = (0, 64, 128, 192, 255)


def bias_blocks_lines(vdd, vctrl):
    """The bias cell (enabled by the node bias_en) with the blocks whose mirrors it feeds, as
    the DC and droop decks take them: the VCO at vctrl on band 0, the DTC and the pump at
    static inputs, their outputs on {cwire}."""
    lines = ["xbias vdd 0 bias_en ib_cp ib_dtc ib_vco bias", "vc vctrl 0 %g" % vctrl,
             "vlo lo 0 0", "vhi hi 0 %g" % vdd]
    lines += ["vb%d band%d 0 0" % (k, k) for k in range(4)]
    lines += ["xvco vdd 0 vctrl band0 band1 band2 band3 ib_vco p0 p1 p2 p3 p4 p5 p6 p7 vco",
              "xdtc vdd 0 lo lo hi lo lo lo lo lo lo lo lo ib_dtc out dtc",
              "xcp vdd 0 lo hi lo hi hi lo lo lo lo lo lo lo lo hi ib_cp vctrl cp",
              "cwo out 0 {cwire}"]
    lines += ["cw%d p%d 0 {cwire}" % (k, k) for k in range(8)]
    return lines


def dc_blocks_deck(c, netlist_path, vctrl, blocks):
    """The DC operating point of the bias cell with the blocks it feeds, as filter_deck connects
    them (the VCO at vctrl, the DTC and the pump at static inputs), the bias on, the bias core
    given its operating level by .nodeset (as benches/mismatch.py does for a drawn die), the
    pump decks' rshunt: each filtered block's filter node and bias input (filter_levels)."""
    from benches import blocks as blk
    vdd = c["vdd"]
    lines = ["* bias filter levels: DC operating point of the bias cell and its blocks"]
    lines += header_lines(c, netlist_path)
    lines += [".option %s" % blk.DC_OPTIONS, "vdd vdd 0 %g" % vdd, "ven bias_en 0 %g" % vdd]
    lines += bias_blocks_lines(vdd, vctrl)
    lines += [spice.bias_nodeset("xbias", vdd, spice.bias_levels(c, netlist_path)), ".control",
              "op"]
    for b in blocks:
        lines += ["let f_%s = v(x%s.ibf)" % (b, b), "let i_%s = v(ib_%s)" % (b, b),
                  "echo dc_level_%s = \"$&f_%s\" \"$&i_%s\"" % (b, b, b)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_dc_levels(log, blocks, vdd):
    """{block: (filter node, bias input) V} from the DC deck's log lines 'dc_level_B = F I'. Both
    must be numbers within the supply and agree within FILTER_TOL_V (no current in the filter's
    resistor at DC); a missing, repeated or garbled line raises SimulationError."""
    if not blocks:
        raise spice.SimulationError("dc levels: no filtered block")
    out = {}
    for b in blocks:
        m = re.findall(r"^dc_level_%s = (\S+) (\S+)\s*$" % re.escape(b), log, re.M)
        if len(m) != 1:
            raise spice.SimulationError("dc levels: %d lines for %s's filter" % (len(m), b))
        try:
            vf, vi = float(m[0][0]), float(m[0][1])
        except ValueError:
            raise spice.SimulationError("dc levels: can't read %s's line %r" % (b, m[0]))
        if not (0.0 < vf < vdd and 0.0 < vi < vdd):
            raise spice.SimulationError("dc levels: %s's filter at %g V, its input at %g V: "
                                        "outside 0..%g V" % (b, vf, vi, vdd))
        if abs(vf - vi) > FILTER_TOL_V:
            raise spice.SimulationError("dc levels: %s's filter at %g V, its input at %g V"
                                        % (b, vf, vi))
        out[b] = (vf, vi)
    return out


def filter_levels(c, netlist_path, folder, blocks, vctrl):
    """({block: settled level (V) of its bias filter node}, the deck that gave them) at this
    corner: the DC operating point of the bias cell with the blocks whose mirrors it feeds
    (dc_blocks_deck, the VCO at vctrl), at DC no current in a filter's resistor. Not the whole
    macro's: its operating point failed at tt and ff_cold on these circuits (gmin and source
    stepping and the transient operating point, trouble at refin, xrudi.ib_cp and the PFD's
    dynamic flop node xrudi.xpfd.xu.y), and where it converged (tt with the bias and DTC
    nodesets, tt and ss_hot before the DTC's input mirror was rebuilt) its levels agreed with
    these within 1 uV (docs/notes/loop-bias-start.md). A failed run raises."""
    if not blocks:
        return {}, "none"
    log = spice.run(folder, "filters_dc_blocks", dc_blocks_deck(c, netlist_path, vctrl, blocks),
                    0)
    return ({b: v[0] for b, v in parse_dc_levels(log, blocks, c["vdd"]).items()},
            "DC operating point of the bias cell and its blocks")


def filter_deck(c, netlist_path, blocks, vctrl, t_on_ns, start):
    """The bias cell with the blocks whose mirrors are filtered, from a dead supply (the
    macro's start; the ring by .ic as in the loop decks), every other input static, the bias
    enabled at t_on_ns as the logic enables it, each filter node started at `start` (V): the
    filters droop while the bias is off and until it is up again. Runs BIAS_START_MAX_NS past
    t_on_ns and writes each filter node and bias input (droop_N.txt)."""
    vdd = c["vdd"]
    lines = ["* bias filter droop"] + header_lines(c, netlist_path)
    en = "pwl(0 0 %gn 0 %gn %g)" % (t_on_ns, t_on_ns + 0.02, vdd)
    lines += ["vdd vdd 0 pwl(0 0 0.5n %g)" % vdd, "ven bias_en 0 %s" % en]
    lines += bias_blocks_lines(vdd, vctrl)
    ic = ["v(p%d)=%g" % (k, vdd if k in (0, 4) else 0) for k in (0, 4)]
    ic += ["v(x%s.ibf)=%g" % (b, start[b]) for b in blocks]
    vec = " ".join("v(x%s.ibf) v(ib_%s)" % (b, b) for b in blocks)
    lines += [".ic " + " ".join(ic), ".save " + vec,
              ".tran 1p %gn 0 %s" % (t_on_ns + BIAS_START_MAX_NS, PRESET_STEP), ".control",
              "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata droop.txt %s" % vec, ".endc", ".end", ""]
    return "\n".join(lines)


def droop_minimum(t, v, t_from):
    """(time, value) of the lowest point of a filter node's trace v after t_from (s, V), the
    samples joined linearly (the lowest sample). The lowest point must lie inside the trace, not
    at its end (a filter still falling there: the bias never came back); raises
    measure.MeasurementError on that, or on missing or garbled input."""
    tt = measure._times("t", t, minimum=3)
    v = np.asarray(v, dtype=float)
    if v.shape != tt.shape or not np.all(np.isfinite(v)):
        raise measure.MeasurementError("filter trace of shape %s against t %s, or not finite"
                                       % (v.shape, tt.shape))
    keep = tt >= t_from
    if np.count_nonzero(keep) < 3:
        raise measure.MeasurementError("fewer than three samples after %g s" % t_from)
    tk, vk = tt[keep], v[keep]
    k = int(np.argmin(vk))
    if k >= len(vk) - 1:
        raise measure.MeasurementError("the filter is still falling at the trace's end (%g s): "
                                       "the bias is not back" % tk[-1])
    return float(tk[k]), float(vk[k])


def settled_from(t, v, level, tol, span):
    """The time (s) from which the trace v (V) stays within tol of level through its end: the
    first sample of that last run inside the band. The run must last at least `span` s, else
    (a trace still moving at its end, or never inside) measure.MeasurementError: not settled."""
    tt = measure._times("t", t, minimum=2)
    v = np.asarray(v, dtype=float)
    if v.shape != tt.shape or not np.all(np.isfinite(v)):
        raise measure.MeasurementError("trace of shape %s against t %s, or not finite"
                                       % (v.shape, tt.shape))
    if not (np.isfinite(level) and np.isfinite(tol) and tol > 0 and span >= 0):
        raise measure.MeasurementError("level %r, tol %r, span %r" % (level, tol, span))
    out = np.abs(v - level) > tol
    if out[-1]:
        raise measure.MeasurementError("not settled: %.5f V at the end (%g s), %.5f +- %.5f V"
                                       % (v[-1], tt[-1], level, tol))
    k = int(np.nonzero(out)[0][-1]) + 1 if np.any(out) else 0
    if tt[-1] - tt[k] < span:
        raise measure.MeasurementError("not settled: within %.5f V of %.5f V only from %g s, "
                                       "%g s before the end" % (tol, level, tt[k],
                                                                 tt[-1] - tt[k]))
    return float(tt[k])


def filter_presets(c, netlist_path, folder, blocks, vctrl, levels, t_on_ns):
    """The bias filters' start when the logic enables the bias at t_on_ns (ns): one run of
    filter_deck from the DC levels. Each filter droops while the bias is off and until the cell
    is up again; its lowest point is where the bias is back. Returns {"ic": {block: .ic level
    (V), the DC level plus its droop, so that the filter is at its DC level when the bias is
    back}, "droop": {block: V}, "back_ns": the latest lowest point (ns, absolute), "up_ns": the
    latest time from which a bias input stays within FILTER_TOL_V of its DC level (ns)}.
    Raises SimulationError when a filter droops by 10 % or more, or the bias is not up and
    settled within the run."""
    if not blocks:
        return {"ic": {}, "droop": {}, "back_ns": t_on_ns, "up_ns": t_on_ns}
    spice.run(folder, "filters_droop", filter_deck(c, netlist_path, blocks, vctrl, t_on_ns,
                                                   levels))
    d = read_wrdata(folder / "droop.txt", 1 + 2 * len(blocks))
    t = d[:, 0]
    out = {"ic": {}, "droop": {}, "back_ns": 0.0, "up_ns": 0.0}
    for k, b in enumerate(blocks):
        vf, vi = d[:, 1 + 2 * k], d[:, 2 + 2 * k]
        try:
            tb, vmin = droop_minimum(t, vf, t_on_ns * 1e-9)
            tu = settled_from(t, vi, levels[b], FILTER_TOL_V, SETTLED_SPAN_NS * 1e-9)
        except measure.MeasurementError as e:
            raise spice.SimulationError("filters_droop: %s's bias, enabled at %g ns: %s" % (
                b, t_on_ns, e))
        droop = levels[b] - vmin
        if not 0.0 <= droop < 0.1 * levels[b]:
            raise spice.SimulationError("filters_droop: %s's filter moved %g V" % (b, -droop))
        out["ic"][b] = levels[b] + droop
        out["droop"][b] = droop
        out["back_ns"] = max(out["back_ns"], tb * 1e9)
        out["up_ns"] = max(out["up_ns"], tu * 1e9)
    return out


def dtc_lsb(c, netlist_path, folder, f_clk):
    """(LSB, offset) of the DTC, s: a least-squares line through the delays of DTC_CODES from
    benches/dtc.py code_delays (the DTC fed by the bias cell, its filter at its dc level, a code a
    reference period, clocked at f_clk; delays from the retiming clk edge to out)."""
    d = np.array(dtc_bench.code_delays(c, netlist_path, folder, list(DTC_CODES), f_clk))
    k = np.array(DTC_CODES, dtype=float)
    lsb, offset = np.polyfit(k, d, 1)
    if not lsb > 0:
        raise spice.SimulationError("DTC delay does not grow with code: lsb %g" % lsb)
    resid = float(np.max(np.abs(d - (offset + lsb * k))))
    return float(lsb), float(offset), resid


def dtc_int_mode(c, netlist_path, folder, f_clk):
    """Integer mode: (bypass delay, code-0 delay), s, of the DTC clocked at f_clk: the bypass
    (en = 0) from benches/dtc.py bypass_delay (codes 0 and 255, which it ignores), the code-0
    delay from the same deck with en = 1 (its first measured trigger, code 0). Their difference
    is the step of the feedback edge when the mode changes at code 0."""
    bypass = dtc_bench.bypass_delay(c, netlist_path, folder, f_clk)
    d = dtc_bench.run_codes(c, netlist_path, folder, "dtc_%.0fm_en1" % (f_clk / 1e6), [0, 255],
                            f_clk, 1)
    return float(bypass), float(d[0])


def search_band(curve_at, f_target, nbands=16):
    """The band whose frequency at mid vctrl is nearest f_target, with few runs: the frequency
    falls as the band code rises, so each round measures three bands that split the bracket in
    four. curve_at(list of bands) -> {band: f}. Returns (band, {band: f} of the bands measured).
    Raises SimulationError when the measured frequencies do not fall with the code."""
    known = {}
    lo, hi = 0, nbands - 1

    def measure_bands(bands):
        new = [b for b in bands if b not in known]
        if new:
            known.update(curve_at(new))
        ks = sorted(known)
        fs = [known[b] for b in ks]
        if any(fs[i + 1] >= fs[i] for i in range(len(fs) - 1)):
            raise spice.SimulationError("band frequencies do not fall with the code: %s" % (
                ", ".join("%d: %.4f GHz" % (b, known[b] / 1e9) for b in ks)))

    while hi - lo > 3:
        measure_bands(sorted({lo + (hi - lo) * k // 4 for k in (1, 2, 3)}))
        above = [b for b in known if lo <= b <= hi and known[b] >= f_target]
        below = [b for b in known if lo <= b <= hi and known[b] < f_target]
        lo = max(above) if above else lo
        hi = min(below) if below else hi
    measure_bands(list(range(lo, hi + 1)))
    band = min(range(lo, hi + 1), key=lambda b: abs(known[b] - f_target))
    return band, known


def pump_deck(c, netlist_path, icp, bal=BAL_MID):
    """The pump's DC currents as benches/blocks.py pump_currents measures them (its
    balanced_pumps: an up pump, a dn pump and an idle one whose balance sets the others' pmos
    gate and joined node, each fed by the bias cell, en, hold, the current code and the trim
    word at its mid code through lg_drv), vctrl forced and swept."""
    from benches import blocks
    lines = ["* pump currents code %d trim %d" % (icp, bal)] + header_lines(c, netlist_path)
    lines += [".option method=trap %s" % blocks.DC_OPTIONS, "vs vdd 0 {vdd}",
              blocks.balanced_pumps(icp, bal).rstrip("\n"),
              "vx vx 0 0.35",
              ".dc vx 0.15 0.55 0.05",
              ".control", "run",
              "wrdata %s.txt i(vmu) i(vmd)" % pump_name(icp, bal),
              ".endc", ".end", ""]
    return "\n".join(lines)


def pump_name(icp, bal):
    return "pump_%d" % icp + ("" if bal == BAL_MID else "_b%02d" % bal)


def pump_currents(c, netlist_path, folder, icp, bal=BAL_MID):
    """(vctrl list, i_up list, i_dn list), A, magnitudes: the pump's currents while pumping, at
    this corner, trim code bal (one DC run, pump_deck)."""
    name = pump_name(icp, bal)
    spice.run(folder, name, pump_deck(c, netlist_path, icp, bal), 0)
    d = np.loadtxt(folder / (name + ".txt"), ndmin=2)
    if d.shape[0] < 5 or d.shape[1] < 4:
        raise spice.SimulationError("%s: too little data" % name)
    v = d[:, 0]
    iup, idn = d[:, 1], -d[:, 3]
    if np.any(iup < 1e-6) or np.any(idn < 1e-6):
        raise spice.SimulationError("pump code %d gives under 1 uA somewhere in 0.15..0.55 V" % icp)
    return list(map(float, v)), list(map(float, iup)), list(map(float, idn))


BAL_STEP_CODES = (BAL_MID - 1, BAL_MID + 1)   # the trim codes about mid that give its step


def bal_step(vctrl, mid, lo, hi, codes=BAL_STEP_CODES):
    """The balance trim's step a code, as model/loop.py's Plant takes it (i_up scaled by
    1 + bal_step (bal - bal_mid)): (i_up(hi code) - i_up(lo code)) / (codes apart x i_up(mid)),
    each pump_currents' result interpolated at vctrl (V). It must be positive (a higher code
    gives more up current) and under 5 % a code; anything else raises SimulationError."""
    def iup(r):
        v, i = np.asarray(r[0], dtype=float), np.asarray(r[1], dtype=float)
        if v.size < 2 or v.shape != i.shape or not v[0] <= vctrl <= v[-1]:
            raise spice.SimulationError("bal step: no up current at %g V" % vctrl)
        return float(np.interp(vctrl, v, i))
    step = (iup(hi) - iup(lo)) / ((codes[1] - codes[0]) * iup(mid))
    if not 0 < step < 0.05:
        raise spice.SimulationError("bal step %.4g %% a code: not a trim" % (step * 100))
    return step


def presets(c, netlist_path, folder, f_target, pool, drv, filt_blocks):
    """Band, vctrl, VCO gain and curve, bias-filter levels and DTC figures at this corner."""
    dl = pool.submit(dtc_lsb, c, netlist_path, folder, f_target)
    byp = pool.submit(dtc_int_mode, c, netlist_path, folder, f_target) if MODE == "int" else None

    def curve_at(bands):
        f = vco_bench.tuning_curves(c, netlist_path, folder, bands, [VCTRL_MID])
        return {b: fb[0] for b, fb in zip(bands, f)}

    band, f_mid = search_band(curve_at, f_target)
    curve = vco_bench.tuning_curves(c, netlist_path, folder, [band], list(VCTRL_CURVE))[0]
    vs, fs = np.array(VCTRL_CURVE), np.array(curve)
    if np.any(np.diff(fs) <= 0):
        raise spice.SimulationError("band %d: frequency does not rise with vctrl: %s" % (band, curve))
    if not fs[0] <= f_target <= fs[-1]:
        raise spice.SimulationError("band %d covers %.4f..%.4f GHz at %g..%g V, not %.4f GHz" % (
            band, fs[0] / 1e9, fs[-1] / 1e9, vs[0], vs[-1], f_target / 1e9))
    vctrl = float(np.interp(f_target, fs, vs))
    j = int(np.clip(np.searchsorted(vs, vctrl), 1, len(vs) - 1))
    kvco = float((fs[j] - fs[j - 1]) / (vs[j] - vs[j - 1]))
    lsb, k0, resid = dl.result()
    out = {"band": band, "vctrl": vctrl, "kvco": kvco, "lsb": lsb, "f_mid": f_mid,
           "curve_v": list(VCTRL_CURVE), "curve_f": list(curve),
           "dtc_offset_clk": k0, "dtc_fit_resid": resid}
    if byp is not None:
        out["dtc_bypass"], out["dtc_code0"] = byp.result()
    return out


# ---------------------------------------------------------------------------------------------
# 2, 3. The macro with the cosimulated logic
# ---------------------------------------------------------------------------------------------

def bits_msb_first(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


# what each pass saves (and writes, in this order after time)
WORD_NETS = ["n4", "n3", "n2", "n1", "n0"] + ["code%d" % k for k in range(7, -1, -1)]
REF_NETS = ["band3", "band2", "band1", "band0", "icp1", "icp0", "dtc_en", "cp_en", "hold",
            "bias_en"] + ["bal%d" % k for k in range(5, -1, -1)]
BAL_NETS = ["bal%d" % k for k in range(5, -1, -1)]     # the balance word's lines, MSB first
SAVE = ["ref", "fb", "ck0", "xrudi.vctrl", "early"] + ["%s_b" % n for n in WORD_NETS + REF_NETS] \
    + ["band%d" % k for k in range(4)] + ["lock_b"]
SAVE_PASS1 = ["xrudi.up", "xrudi.dn", "xrudi.div"]
COL = {name: k + 1 for k, name in enumerate(SAVE + SAVE_PASS1)}


SUPPLY = os.environ.get("RUDI_LOOP_SUPPLY", "pwl")   # "smooth": a raised-cosine ramp, for studies


def supply_source(vdd):
    """The supply, 0 to vdd in 0.5 ns: a PWL ramp, or (SUPPLY = smooth) a raised-cosine ramp of
    the same length, which leaves the transient no breakpoint."""
    if SUPPLY == "smooth":
        return "bvdd vdd 0 v = (time < 0.5e-9) ? %g*(0.5-0.5*cos(%.9e*time)) : %g" % (
            vdd, math.pi / 0.5e-9, vdd)
    return "vdd vdd 0 pwl(0 0 0.5n %g)" % vdd


def ref_source(vdd, fref, first_s, shift=None):
    """The reference: a sine source (a crystal oscillator's output) whose rising mid-crossings
    fall at first_s mod its period. shift = (d, t_a, t_b): its phase moves so that its edges come
    d later, by a raised-cosine ramp from t_a to t_b (no breakpoint, a smooth frequency offset)."""
    ph = (-2 * math.pi * first_s * fref) % (2 * math.pi)
    if shift is None:
        return "vrefs refs 0 sin(%g %g %g 0 0 %.6f)" % (vdd / 2, vdd / 2, fref, math.degrees(ph))
    d, ta, tb = shift
    ramp = "((time<%.6e) ? 0 : ((time>%.6e) ? 1 : (0.5-0.5*cos(%.9e*(time-%.6e)))))" % (
        ta, tb, math.pi / (tb - ta), ta)
    return "brefs refs 0 v = %g + %g*sin(%.9e*time + %.9f - %.9e*%s)" % (
        vdd / 2, vdd / 2, 2 * math.pi * fref, ph, 2 * math.pi * fref * d, ramp)


def loop_deck(c, netlist_path, p, gain, vctrl0, cp_en_ns, ref_first_ns, tstop_ns, wr, logic,
              ports, drv, pass1):
    """The macro with its reference, lanes and logic. ref_first_ns: where the reference
    source's rising mid-crossing falls (mod the reference period)."""
    vdd = c["vdd"]
    lines = ["* RUDI closed loop, corner %s" % c["name"]] + header_lines(c, netlist_path, True)
    lines += [
        ".include %s" % (ROOT / "circuits" / "rudi.sp"),
        # the supply ramps up over 0.5 ns: the dynamic flops of the pfd have no dc operating
        # point of their own, so the run starts from a dead supply (an all-zero operating point,
        # with the .ic nodes held) as the chip does at power-up
        supply_source(vdd),
        # reference: a 250 MHz sine source (a crystal oscillator's output) with 50 ohm into the
        # reference pad (100 fF) and the reference receiver, which squares it up; its phase puts
        # the source's rising mid-crossing at ref_first (mod the period). A pulse source's
        # breakpoints stalled the run (docs/notes/loop-reference-breakpoints.md).
        ref_source(vdd, c["fref"], ref_first_ns * 1e-9, logic.get("shift")),
        "rrefs refs refin 50",
        "cpad refin 0 {100f*cscale}",
        "xrefrx vdd 0 refin ref ref_rx",
    ]
    unknown = [q for q in ports if q not in ANALOG_PORTS and q not in LOGIC_INPUTS]
    if unknown:
        raise spice.SimulationError("circuits/rudi.sp has ports the bench does not know: %s"
                                    % ", ".join(unknown))
    lines.append("xrudi " + " ".join("0" if q == "vss" else q for q in ports) + " rudi")
    lines += ["cwfb fb 0 {cwire}", "cwearly early 0 {cwire}", "cwref ref 0 {cwire}"]
    lines += ["xl%d vdd 0 ck%d lane_in" % (k, k) for k in range(8)]

    # ---- digital side
    lines += [
        ".model lg_adc adc_bridge(in_low=%g in_high=%g rise_delay=1p fall_delay=1p)" % (
            vdd / 2, vdd / 2),
        # the logic's outputs leave through bridges with 20 ps edges (d_cosim's own output delay
        # is 1 ps) into the drivers; their levels settle long before they are used
        ".model lg_dac dac_bridge(out_low=0 out_high=%g out_undef=%g input_load=1f"
        " t_rise=20p t_fall=20p)" % (vdd, vdd / 2),
    ]
    if logic["kind"] == "ctrl":
        # rudi_ctrl: its clocks and early from the macro through the bridge, its reset and
        # register writes from a digital stimulus file (d_source: no bridge on them)
        lines += [
            "aclk [ref fb early] [d_ref d_fb d_early] lg_adc",
            ".model lg_stim d_source(input_file=\"%s\")" % logic["stim"],
            "astim [d_rstn d_wr d_a3 d_a2 d_a1 d_a0 %s] lg_stim" % " ".join(
                "d_w%d" % k for k in range(15, -1, -1)),
            "actrl [d_ref d_fb d_rstn d_early d_wr d_a3 d_a2 d_a1 d_a0 %s] [%s] null ctrl" % (
                " ".join("d_w%d" % k for k in range(15, -1, -1)),
                " ".join("d_" + q for q in CTRL_OUT)),
            ".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"%s\"] delay=%s" % (
                logic["vvp"], COSIM_DELAY),
            "adac_lock [d_lock] [lock_b] lg_dac",
        ]
        # every logic input of the macro from the logic, the balance word bal0..bal5 too
        from_logic = set(LOGIC_INPUTS)
        level = {}
    else:
        # rudi_accum: clock from fb, reset released at 1 ns, its constant words (mode, fraction,
        # integer part, gain) and the bench's own levels through the same bridge
        lines += ["vkhi khi 0 %g" % vdd, "vklo klo 0 0",
                  "vrstn rstn 0 pwl(0 0 1n 0 1.02n %g)" % vdd]
        if cp_en_ns is None:
            lines.append("vcpen cpen_s 0 0")
        else:
            lines.append("vcpen cpen_s 0 pwl(0 0 %gn 0 %gn %g)" % (cp_en_ns, cp_en_ns + 0.02, vdd))
        lines.append("aclk [fb rstn khi klo cpen_s] [d_clk d_rstn k_hi k_lo d_cp_en] lg_adc")
        frac_bits = bits_msb_first(FRAC, 8)
        nint_bits = bits_msb_first(NINT, 5)
        gain_bits = bits_msb_first(int(gain), 9)
        const = ["k_hi" if b else "k_lo" for b in [1] + frac_bits + nint_bits + gain_bits]
        lines += [
            "aacc [d_clk d_rstn %s] [d_n4 d_n3 d_n2 d_n1 d_n0 d_code7 d_code6 d_code5 d_code4"
            " d_code3 d_code2 d_code1 d_code0] null accum" % " ".join(const),
            ".model accum d_cosim simulation=\"ivlng\" sim_args=[\"%s\"] delay=%s" % (
                logic["vvp"], COSIM_DELAY),
            "adac_lock [k_lo] [lock_b] lg_dac",
        ]
        from_logic = set(WORD_NETS) | {"cp_en"}
        level = {"band%d" % k: (p["band"] >> k) & 1 for k in range(4)}
        level.update(dtc_en=1, hold=0, bias_en=1, icp0=ICP_CODE & 1, icp1=ICP_CODE >> 1)
        level.update(BAL_LEVELS)
    # the one-stage lines' bridge gives the logic's inverted level (its last stage's input)
    lines.append(".model lg_dac_inv dac_bridge(out_low=%g out_high=0 out_undef=%g "
                 "input_load=1f t_rise=20p t_fall=20p)" % (vdd, vdd / 2))
    for q in LOGIC_INPUTS:
        if q not in ports:
            continue
        dnode = "d_" + q if q in from_logic else ("k_hi" if level[q] else "k_lo")
        bridge, cell = ("lg_dac", drv) if q.startswith("band") else ("lg_dac_inv", "lg_drv1")
        lines += ["adac_%s [%s] [%s_b] %s" % (q, dnode, q, bridge),
                  "xdrv_%s vdd 0 %s_b %s %s" % (q, q, q, cell),
                  "cw_%s %s 0 {cwire}" % (q, q)]
    missing = [q for q in LOGIC_INPUTS if q not in ports]
    if missing:
        # a saved net must exist: the bridge still runs, into nothing of the macro's
        lines += ["adac_%s [%s] [%s_b] lg_dac" % (q, "d_" + q if q in from_logic else "k_lo", q)
                  for q in missing]
    save = [saved_node(q, ports) for q in SAVE + (SAVE_PASS1 if pass1 else []) + filter_save(p)]
    ic = "v(xrudi.vctrl)=%g v(xrudi.xlpf.vc1)=%g v(xrudi.p0)=0 v(xrudi.p4)=%g" % (
        vctrl0, vctrl0, vdd)
    for blk, v in p.get("filters_ic", p["filters"]).items():
        ic += " v(xrudi.x%s.ibf)=%g" % (blk, v)
    lines += [
        ".ic " + ic,
        ".save " + " ".join("v(%s)" % s for s in save),
        ".tran 1p %gn 0 %s" % (tstop_ns, MAX_STEP),
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "let npoints = length(time)", "echo time_points = \"$&npoints\"",
        "wrdata %s %s" % (wr, " ".join("v(%s)" % s for s in save)),
        ".endc", ".end", ""]
    return "\n".join(lines)


def saved_node(name, ports):
    """The node a pass saves for the vector `name` of SAVE (its column keeps that name): a
    one-stage logic line (every logic line but the band lines) saves the line itself, the driver's output
    into the macro, as its bridge carries the inverted level; every other name is its own node."""
    base = name[:-2] if name.endswith("_b") else None
    if base in LOGIC_INPUTS and base in ports and not base.startswith("band"):
        return base
    return name


def filter_save(p):
    """Pass 2's extra vectors: each filtered block's bias input and filter node (their drift over
    the compared cycles is printed)."""
    return [q % b for b in p["filters"] for q in ("xrudi.ib_%s", "xrudi.x%s.ibf")]


# The one rerun of a macro pass that stopped with 'timestep too small' at MAX_STEP: the same deck
# at this maximum step, as NAME + '_fine' (it writes the same data file). In the clean-clone CI
# run of commit 4c4b9bc (with a resized PFD, since taken back out) pass 1 at ff_cold stopped at
# 1.43276 ns at 3 ps ("cause unrecorded"); the same deck ran through at 2.5 ps, though that
# design's pass 2 stopped at 2.5 ps too (docs/notes/loop-pass-rerun.md).
PASS_STEP_RETRY = "2.5p"


def run_pass(folder, name, deck, tstop_ns, run=None):
    """Run a macro pass (its deck's transient at MAX_STEP) and return its time points (None when
    the log does not give them). If it stops with 'timestep too small', run it once more at
    PASS_STEP_RETRY, as NAME + '_fine', and print so ("NAME_max_step = ..."); any other failure,
    or a stop of the rerun too, raises SimulationError. run: spice.run's stand-in (tests)."""
    run = spice.run if run is None else run

    def go(nm, text, step):
        steps = tstop_ns * 1e-9 / spice.spice_number(step)
        return run(folder, nm, text, max_points=int(POINTS_PER_MAX_STEP * steps) + 20000)

    tran = ".tran 1p %gn 0 %s" % (tstop_ns, MAX_STEP)
    if deck.count(tran) != 1:
        raise spice.SimulationError("%s: the deck has no single '%s' line" % (name, tran))
    try:
        log = go(name, deck, MAX_STEP)
    except spice.SimulationError as e:
        if "timestep too small" not in str(e).lower():
            raise
        print("%s_max_step = %s (rerun: 'timestep too small' at %s)" % (
            name, PASS_STEP_RETRY, MAX_STEP))
        fine = deck.replace(tran, ".tran 1p %gn 0 %s" % (tstop_ns, PASS_STEP_RETRY))
        log = go(name + "_fine", fine, PASS_STEP_RETRY)
    m = re.search(r"time_points = (\d+)", log)
    return int(m.group(1)) if m else None


def read_wrdata(path, ncol):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != ncol or data.shape[0] < 100:
        raise spice.SimulationError("%s: too little data or %s columns, not %d" % (
            path, data.shape[1:] if data.ndim == 2 else "no", ncol))
    return data


def build_vvp(folder, kind):
    """Compile the logic for d_cosim (lower-case name: ngspice lowers sim_args): rudi_accum, or
    rudi_ctrl_cosim with every part of rudi_ctrl (rtl/rudi_*.sv but the accumulator)."""
    if kind == "ctrl":
        srcs = sorted(str(q) for q in (ROOT / "rtl").glob("rudi_*.sv") if q.name != "rudi_accum.sv")
        out, top = pathlib.Path(folder) / "rudi_ctrl_cosim.vvp", ["-s", "rudi_ctrl_cosim"]
    else:
        srcs, top = [str(ROOT / "rtl" / "rudi_accum.sv")], []
        out = pathlib.Path(folder) / "rudi_accum.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(out)] + top + srcs,
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise spice.SimulationError("iverilog failed: %s" % proc.stderr)
    return out.name


# ---- rudi_ctrl's start: reset, then register writes at reference edges (rtl/rudi_ctrl.sv header)
# The reset is released at RESET_NS, before the supply is up and the reference reaches the logic;
# the writes then sit on the port one after the other, each until half a period after the edge
# that takes it. Write 0: CTRL open (bias on as early as the logic allows: the blocks' bias
# filters, preset by .ic, droop while it is off), write 1: GAIN (the preset gain word), write 2:
# CTRL open again (the open-loop pass) or direct (the closed loop: cp_en rises at the 4th
# reference edge after the one that takes it). The first compared edge is the one after that.
RESET_NS = 0.3
FIRST_EDGE_NS = 0.6        # the first write is taken by the first reference edge after this
PASS1_PHASE_NS = 1.0       # the reference's phase in the ctrl decks: the first write at 1 ns
D_BIAS_NS = 0.1            # the reference receiver, bridges and driver, source edge to bias_en
COMPARE_AFTER = 5          # reference edges from the last write's edge to the first compared one
                           # (cp_en rises DIRECT_CYCLES = 4 edges after it: one period before)


N_WRITES = 4               # the writes of ctrl_words: CTRL open, GAIN (or RATE), WIN, CTRL


def ctrl_schedule(phase_ns, tref_ns, gap=0):
    """Times (ns) of the reset release, the reference source's rising crossings that take the
    N_WRITES writes (the PFD and the logic see them d_rx later; write_last is the last one's,
    `gap` reference periods after the one before it, which leaves the port idle between them:
    start_gap), the pump's enable edge and the first compared edge, for a reference whose
    crossings fall at phase_ns mod tref_ns. "writes": each write's edge."""
    if not (isinstance(gap, int) and gap >= 0):
        raise ValueError("gap must be a whole number of reference periods >= 0, not %r" % (gap,))
    k = math.ceil((FIRST_EDGE_NS - phase_ns) / tref_ns)
    e0 = phase_ns + k * tref_ns
    last = N_WRITES - 1
    edges = [e0 + j * tref_ns for j in range(last)] + [e0 + (last + gap) * tref_ns]
    return {"reset": RESET_NS, "write0": e0, "write_last": edges[-1], "writes": edges,
            "bias_on": e0 + tref_ns, "enable": edges[-1] + 4 * tref_ns,
            "compare": edges[-1] + COMPARE_AFTER * tref_ns}


def start_gap(phase_ns, tref_ns, ready_ns):
    """The reference periods to add before the last write (ctrl_schedule's gap) so that the
    pump's enable reaches the blocks (D_BIAS_NS after its source edge) no earlier than ready_ns,
    the time from which the bias cell is up and the filters are back with AFTER_BACK_NS to
    spare (filter_presets, from this run's droop run): 0 when the schedule's enable is already
    that late."""
    if not math.isfinite(ready_ns):
        raise ValueError("ready_ns %r" % ready_ns)
    en = ctrl_schedule(phase_ns, tref_ns)["enable"] + D_BIAS_NS
    return max(0, int(math.ceil((ready_ns - en) / tref_ns - 1e-9)))


def write_windows(sched, n, tref_ns):
    """(start, end) of each of the n writes on the port (ns): write k from half a period before
    its edge (the first from just after the reset's release) to half a period after it, so that
    its edge alone takes it; with no gap each starts where the one before ends."""
    edges = sched["writes"]
    if len(edges) != n:
        raise ValueError("%d writes, %d edges in the schedule" % (n, len(edges)))
    out = []
    for k, e in enumerate(edges):
        a = sched["reset"] + 0.05 if k == 0 else e - 0.5 * tref_ns
        out.append((a, e + 0.5 * tref_ns))
    return out


def ctrl_words(p, gain, direct):
    """The N_WRITES writes: CTRL open, GAIN, WIN (the lock detector's window WIN_CYCLES, the
    search tolerance at WIN_CYCLES / 8, the widest that WIN takes with that window; the direct
    start does not search, so the tolerance is not used), CTRL open or direct (model/ctrl.py's
    field helpers).
    Integer mode (MODE "int"): CTRL open and direct with frac = 0, and RATE = NINT << 8 (frac 0)
    in place of GAIN, which the DTC's bypass does not use."""
    from model import ctrl as mctrl
    frac_mode = 0 if MODE == "int" else 1

    def word(d):
        return mctrl.ctrl_word(run=1, frac=frac_mode, direct=int(d), open_loop=int(not d),
                               lms_en=0, band_ovr=1, icp_ovr=0, band=p["band"])
    second = ((mctrl.RATE, mctrl.rate_word(NINT, FRAC)) if MODE == "int"
              else (mctrl.GAIN, mctrl.gain_word(gain)))
    out = [(mctrl.CTRL, word(False)), second,
           (mctrl.WIN, (WIN_CYCLES >> 3) << 8 | WIN_CYCLES), (mctrl.CTRL, word(direct))]
    assert len(out) == N_WRITES
    return out


def write_stimulus(path, sched, writes, tref_ns):
    """The d_source file of rudi_ctrl's reset and write port: columns rst_n, wr_en, addr[3:0],
    wdata[15:0]. Write k is on the port over its write_windows window, the port idle between
    windows that do not meet."""
    def row(t_ns, rst, wr, addr, data):
        bits = [rst, wr] + [(addr >> k) & 1 for k in (3, 2, 1, 0)] + \
            [(data >> k) & 1 for k in range(15, -1, -1)]
        return "%.6e %s" % (t_ns * 1e-9, " ".join("%ds" % b for b in bits))
    rows = ["* rudi_ctrl stimulus: rst_n wr_en addr[3:0] wdata[15:0]", row(0.0, 0, 0, 0, 0),
            row(sched["reset"], 1, 0, 0, 0)]
    win = write_windows(sched, len(writes), tref_ns)
    for k, ((a0, a1), (addr, data)) in enumerate(zip(win, writes)):
        rows.append(row(a0, 1, 1, addr, data))
        if k + 1 == len(win) or win[k + 1][0] > a1 + 1e-9:
            rows.append(row(a1, 1, 0, 0, 0))
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


# ---------------------------------------------------------------------------------------------
# 5. The logic's timing in the run
# ---------------------------------------------------------------------------------------------

def word_at(t, cols, when, vdd):
    """The binary word (MSB first in cols) at time `when`, from the bridged levels."""
    w = 0
    for col in cols:
        w = 2 * w + int(np.interp(when, t, col) > vdd / 2)
    return w


def change_lags(t, cols, clocks, t_from, vdd):
    """For every crossing of vdd/2 of the columns after t_from: its delay after the latest clock
    edge before it (s; inf when there is none). Returns an array."""
    lags = []
    for col in cols:
        for tc in np.concatenate([measure.edges(t, col, vdd / 2, "rise"),
                                  measure.edges(t, col, vdd / 2, "fall")]):
            if tc < t_from:
                continue
            k = np.searchsorted(clocks, tc) - 1
            lags.append(tc - clocks[k] if k >= 0 else math.inf)
    return np.array(lags)


def time_off_word(t, cols, expected, vdd, t_from):
    """The time (s) after t_from during which the binary word of the bridged levels cols (MSB
    first, each sample against vdd / 2) is not `expected`, the samples joined linearly: each
    interval between two samples counts by the share of it that is off (half when one end is).
    Raises measure.MeasurementError on missing or garbled input."""
    tt = measure._times("t", t, minimum=2)
    if not cols:
        raise measure.MeasurementError("no columns")
    if not (np.isfinite(vdd) and vdd > 0 and np.isfinite(t_from)):
        raise measure.MeasurementError("vdd %r, t_from %r" % (vdd, t_from))
    word = np.zeros(tt.size, dtype=np.int64)
    for col in cols:
        v = np.asarray(col, dtype=float)
        if v.shape != tt.shape or not np.all(np.isfinite(v)):
            raise measure.MeasurementError("a column of shape %s, NaN or infinite, against t %s"
                                           % (v.shape, tt.shape))
        word = 2 * word + (v > vdd / 2)
    if not expected < 2 ** len(cols):
        raise measure.MeasurementError("word %r wider than %d columns" % (expected, len(cols)))
    keep = tt >= t_from
    if np.count_nonzero(keep) < 2:
        raise measure.MeasurementError("fewer than two samples after t_from")
    tk, off = tt[keep], (word[keep] != expected).astype(float)
    return float(np.sum(np.diff(tk) * 0.5 * (off[1:] + off[:-1])))


def filter_deviation(t, v, level, t_a, t_b):
    """The largest |v - level| (V) of a filter node's trace over [t_a, t_b] (s; the trace
    interpolated at both ends). Raises measure.MeasurementError on missing or garbled input or
    an interval outside the trace."""
    tt = measure._times("t", t, minimum=2)
    v = np.asarray(v, dtype=float)
    if v.shape != tt.shape or not np.all(np.isfinite(v)) or not np.isfinite(level):
        raise measure.MeasurementError("trace of shape %s against t %s, level %r"
                                       % (v.shape, tt.shape, level))
    if not (tt[0] <= t_a <= t_b <= tt[-1]):
        raise measure.MeasurementError("[%g, %g] s outside the trace's %g..%g s" % (
            t_a, t_b, tt[0], tt[-1]))
    keep = (tt > t_a) & (tt < t_b)
    vals = np.concatenate([[np.interp(t_a, tt, v), np.interp(t_b, tt, v)], v[keep]])
    return float(np.max(np.abs(vals - level)))


def period_mean_deviation(t, v, level, t_a, t_b, period):
    """The largest |mean of v over one period - level| (V) over the whole periods of [t_a, t_b]
    that start at t_a (s; the trace interpolated at each period's ends, the mean by the
    trapezoidal rule). A filter node carries the ripple of its block's own switching (the DTC's
    input mirror couples each ramp's start into its filter: 0.36 mV below the mean at ff_cold),
    which is no settling: the mean over a reference period is what the bias gives. Raises
    measure.MeasurementError on missing or garbled input, an interval outside the trace or one
    shorter than a period."""
    tt = measure._times("t", t, minimum=2)
    v = np.asarray(v, dtype=float)
    if v.shape != tt.shape or not np.all(np.isfinite(v)) or not np.isfinite(level):
        raise measure.MeasurementError("trace of shape %s against t %s, level %r"
                                       % (v.shape, tt.shape, level))
    if not (np.isfinite(period) and period > 0):
        raise measure.MeasurementError("period %r" % (period,))
    if not (tt[0] <= t_a <= t_b <= tt[-1]):
        raise measure.MeasurementError("[%g, %g] s outside the trace's %g..%g s" % (
            t_a, t_b, tt[0], tt[-1]))
    n = int(np.floor((t_b - t_a) / period * (1 + 1e-12)))
    if n < 1:
        raise measure.MeasurementError("[%g, %g] s holds no whole period of %g s" % (
            t_a, t_b, period))
    worst = 0.0
    for k in range(n):
        a, b = t_a + k * period, t_a + (k + 1) * period
        keep = (tt > a) & (tt < b)
        ts = np.concatenate([[a], tt[keep], [b]])
        vs = np.concatenate([[np.interp(a, tt, v)], v[keep], [np.interp(b, tt, v)]])
        worst = max(worst, abs(float(np.trapezoid(vs, ts)) / (b - a) - level))
    return worst


def word_changes(t, cols, vdd, t_from, settle=0.2e-9):
    """The changes of the binary word of the bridged levels cols (MSB first) after t_from:
    [(t_s, word)], t_s the first crossing of vdd/2 of a group of crossings each within `settle`
    of the one before (a word's bits do not switch at once), word its value `settle` after the
    group's last crossing (the trace's end at most). Groups that leave the word as it was are
    left out. Raises measure.MeasurementError on missing or garbled input."""
    tt = measure._times("t", t, minimum=2)
    if not cols:
        raise measure.MeasurementError("no columns")
    for col in cols:
        col = np.asarray(col, dtype=float)
        if col.shape != tt.shape or not np.all(np.isfinite(col)):
            raise measure.MeasurementError("a column of shape %s, NaN or infinite, against t %s"
                                           % (col.shape, tt.shape))
    xs = np.sort(np.concatenate(
        [measure.edges(tt, col, vdd / 2, kind) for col in cols for kind in ("rise", "fall")]))
    xs = xs[xs > t_from]
    out, k = [], 0
    prev = word_at(tt, cols, t_from, vdd)
    while k < len(xs):
        j = k
        while j + 1 < len(xs) and xs[j + 1] - xs[j] < settle:
            j += 1
        w = word_at(tt, cols, min(xs[j] + settle, tt[-1]), vdd)
        if w != prev:
            out.append((float(xs[k]), w))
            prev = w
        k = j + 1
    return out


def check_logic(t, d, fb, t_reset, gain, vdd):
    """rudi_accum's outputs against the fb edges that clocked them. Returns (latest change after
    its fb edge in ps, changes later than LOGIC_LATE_PS after an fb edge, words that differ from
    the accumulator's sequence, fb edges checked)."""
    cols = [d[:, COL["%s_b" % n]] for n in WORD_NETS]
    clocks = fb[fb > t_reset]
    lags = change_lags(t, cols, clocks, t_reset + 0.1e-9, vdd)
    acc = Accumulator(NINT, FRAC, int(gain), 1)
    wrong = 0
    for k, tf in enumerate(clocks):
        acc.clock()
        o = acc.outputs()
        t_next = clocks[k + 1] if k + 1 < len(clocks) else t[-1]
        when = min(tf + 0.5 * (t_next - tf), tf + 1e-9)    # settled, before the next clock
        if word_at(t, cols, when, vdd) != (o["n"] << 8 | o["code"]):
            wrong += 1
    worst = float(lags.max()) if lags.size else 0.0
    return worst * 1e12, int(np.sum(lags > LOGIC_LATE_PS * 1e-12)), wrong, len(clocks)


def check_ctrl(t, d, sched_s, writes, tref, vdd):
    """rudi_ctrl's outputs in the run against its Python mirror (model/ctrl.py RudiCtrl, cycle-
    true to the RTL) replayed on the run's own clock edges, early levels and writes, and each
    output change against the edge of its clock domain that made it. Returns (latest change
    after its edge in ps, changes later than LOGIC_LATE_PS, edge groups whose outputs differ from
    the mirror's, edges replayed)."""
    from model.ctrl import RudiCtrl
    lvl = vdd / 2
    ref_r = measure.edges(t, d[:, COL["ref"]], lvl, "rise")
    ref_f = measure.edges(t, d[:, COL["ref"]], lvl, "fall")
    fb_r = measure.edges(t, d[:, COL["fb"]], lvl, "rise")
    fb_f = measure.edges(t, d[:, COL["fb"]], lvl, "fall")
    t_rst = sched_s["reset"]
    ev = sorted([(x, "ref") for x in ref_r] + [(x, "ref_fall") for x in ref_f]
                + [(x, "fb") for x in fb_r] + [(x, "fb_fall") for x in fb_f])
    ev = [e for e in ev if e[0] > t_rst]
    # output columns and the mirror's value for each
    word_cols = [d[:, COL["%s_b" % n]] for n in WORD_NETS]
    ref_cols = [d[:, COL["%s_b" % n]] for n in REF_NETS]
    lags = np.concatenate([change_lags(t, word_cols, fb_r, t_rst + 0.1e-9, vdd),
                           change_lags(t, ref_cols, ref_r, t_rst + 0.1e-9, vdd)])

    def mirror_word(o):
        fb_word = o["n"] << 8 | o["code"]
        ref_word = (o["band"] << 12 | o["icp"] << 10 | o["dtc_en"] << 9 | o["cp_en"] << 8
                    | o["hold"] << 7 | o["bias_en"] << 6 | o["bal"])
        return fb_word, ref_word

    ctrl = RudiCtrl()
    # write k is on the port from the end of the one before (the reset release for the first)
    # to half a period after its edge (write_stimulus): any rising edge in that window takes it
    win = write_windows({"reset": sched_s["reset"] * 1e9,
                         "writes": [e * 1e9 for e in sched_s["writes"]]}, len(writes), tref * 1e9)
    w_win = [(a0 * 1e-9, a1 * 1e-9, a, v) for (a0, a1), (a, v) in zip(win, writes)]
    wrong, k = 0, 0
    while k < len(ev):
        g = [ev[k]]
        while k + len(g) < len(ev) and ev[k + len(g)][0] - g[-1][0] < 0.15e-9:
            g.append(ev[k + len(g)])
        for te, kind in g:
            if kind == "ref":
                for a0, a1, a, v in w_win:
                    if a0 <= te < a1:
                        ctrl.write(a, v)
            early = float(np.interp(te, t, d[:, COL["early"]])) > lvl
            ctrl.clock(kind, early)
        k += len(g)
        t_next = ev[k][0] if k < len(ev) else t[-1]
        when = max(g[-1][0] + 0.1e-9, t_next - 0.05e-9)
        if when >= t[-1]:
            break
        fbw, refw = mirror_word(ctrl.outputs())
        if word_at(t, word_cols, when, vdd) != fbw or word_at(t, ref_cols, when, vdd) != refw:
            wrong += 1
    worst = float(lags[np.isfinite(lags)].max()) if np.any(np.isfinite(lags)) else 0.0
    late = int(np.sum(lags > LOGIC_LATE_PS * 1e-12))
    return worst * 1e12, late, wrong, len(ev)


# ---------------------------------------------------------------------------------------------
# 6. The model's parameters, measured here, and the model's step response
# ---------------------------------------------------------------------------------------------

def lpf_values(netlist_text, c):
    """R1, C1, C2 of the filter cell with the corner's scales, from the cells' netlist."""
    m = re.search(r"^\.subckt\s+lpf\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise spice.SimulationError("no lpf cell in the netlist")
    val = {}
    for line in m.group(0).splitlines():
        f = line.split()
        if f and f[0].lower() in ("r1", "c1", "c2"):
            mm = re.fullmatch(r"\{([0-9.e+-]+[a-z]*)\*(rscale|cscale)\}", f[3].lower())
            if not mm:
                raise spice.SimulationError("lpf: can't read %s" % line)
            val[f[0].lower()] = spice.spice_number(mm.group(1)) * c[mm.group(2)]
    if set(val) != {"r1", "c1", "c2"}:
        raise spice.SimulationError("lpf: r1, c1, c2 not all found")
    return val["r1"], val["c1"], val["c2"]


def model_run(params, p, gain, icp, offset, e0_s, cycles, t_ref_first, tref, t_en_before,
              bal_changes=None):
    """The model's step trajectory (ref - fb per reference edge, s) started as pass 2 starts:
    the same presets, the initial error e0_s, the pump enabled t_en_before before the first
    compared edge, and vctrl at the pump's enable offset by `offset` (V) from the vctrl at which
    the model's curve of the lock band gives N fref. Returns the model_step_trajectory dict."""
    from model import linear
    from model import step as model_step
    v_lock = linear.vctrl_for(params, p["band"], (NINT + FRAC / 256.0) * params["fref_hz"])
    return model_step.model_step_trajectory(
        params, band=p["band"], gain=int(round(gain)), nint=NINT, frac=FRAC,
        initial_error_s=e0_s, cycles=cycles, icp=icp, vctrl_enable=v_lock + offset,
        t_open_s=t_ref_first - 0.5 * tref, noise=False, t_enable_before_s=t_en_before,
        bal_changes=bal_changes)


def enable_before(kind, tref):
    """How long before the first compared reference edge cp_en rises, as planned: one reference
    period with rudi_ctrl (its 4th reference edge after the last write), half of one with
    rudi_accum."""
    return tref if kind == "ctrl" else 0.5 * tref


def settle_plan(params, p, gain, icp, t_ref_first, tref, kind):
    """The model's plan of pass 2 at this corner (the model from this run's own parameters):
    offset_v, the vctrl offset at the enable that leaves the slow mode unexcited
    (model/step.py slow_mode_offset; 0 when SLOW_PRESET is off), and settle, the first cycle
    from which the model's trajectory from START_ERROR_PS stays within SETTLE_LSB DTC LSB through
    a window of LAST cycles (at least SETTLE_MIN); settle_plain, the same without the offset (a
    number, or "over N" when the model's run of N cycles holds no such window)."""
    from model import step as model_step
    n = SETTLE_MAX + LAST + 1
    e0 = START_ERROR_PS * 1e-12
    t_b = enable_before(kind, tref)

    def run(off):
        return model_run(params, p, gain, icp, off, e0, n, t_ref_first, tref, t_b)["err_s"]

    band = SETTLE_LSB * p["lsb"]
    plain = run(0.0)
    try:
        s_plain = "%d" % model_step.settle_index(plain, band, LAST)
    except measure.MeasurementError:
        s_plain = "over %d" % SETTLE_MAX
    if SLOW_PRESET:
        off, err = model_step.slow_mode_offset(run, span=SLOW_SPAN)
    else:
        off, err = 0.0, plain
    try:
        s = max(model_step.settle_index(err, band, LAST), SETTLE_MIN)
    except measure.MeasurementError as e:
        if SETTLE_CYCLES == "model":
            raise spice.SimulationError("the model's trajectory does not settle within %g LSB "
                                        "in %d cycles: %s" % (SETTLE_LSB, SETTLE_MAX, e))
        s = None
    return {"offset_v": float(off), "settle": s, "settle_plain": s_plain, "err_s": err}


def model_params(c, p, pump, pfd_pulse, clk_to_div, lpf, step_bal=None):
    """A parameter dict of model/params' schema from this run's own measurements. The step run
    uses the lock band alone (the other bands' rows repeat its curve and are never selected), one
    pump code (the other codes' rows repeat it), a linear DTC (offset and LSB: its INL, under
    1.2 ps, is left out) and no noise."""
    v, iup, idn = pump
    rows = [list(p["curve_f"]) for _ in range(16)]
    return {
        "corner": c["name"], "generator": "benches/loop.py", "source": "schematic",
        "vdd_v": c["vdd"], "temp_c": c["temp"], "fref_hz": c["fref"],
        "vco": {"vctrl_v": list(p["curve_v"]), "f_hz": rows},
        "cp": dict({"vctrl_v": v, "i_up_a": [iup] * 4, "i_dn_a": [idn] * 4},
                   **({} if step_bal is None else {"bal_step": step_bal, "bal_mid": BAL_MID})),
        "pfd": {"reset_pulse_s": pfd_pulse},
        "lpf": {"r1_ohm": lpf[0], "c1_f": lpf[1], "c2_f": lpf[2]},
        "dtc": {"delay_s": [p["dtc_offset_clk"] + k * p["lsb"] for k in range(256)],
                "lsb_s": p["lsb"], "offset_s": p["dtc_offset_clk"]},
        "early": {"threshold_s": 0.0},
        "hold": {"vctrl_v": p["vctrl"]},
        "mmd": {"clk_to_div_s": clk_to_div},
        "noise": {"vco": {"f_osc_hz": p["curve_f"][2], "s_phi_white": 0.0, "s_phi_flicker": 0.0},
                  "cp": {"s_i_white_a2_hz": 0.0, "s_i_flicker_a2": 0.0, "on_fraction": 0.0},
                  "ref": {"s_t_white_s2_hz": 0.0, "s_t_flicker_s2": 0.0},
                  "dtc": {"sigma_edge_s": 0.0, "s_t_flicker_s2": 0.0}},
    }


def pulse_width_min(t, v, level, t0):
    """The shortest high pulse of v after t0 (s)."""
    r = measure.edges(t, v, level, "rise")
    f = measure.edges(t, v, level, "fall")
    r = r[r > t0]
    w = []
    for tr in r:
        nf = f[f > tr]
        if len(nf):
            w.append(nf[0] - tr)
    if not w:
        raise spice.SimulationError("no pulse after %g s" % t0)
    return float(min(w))


def pass_figures(c, d, t_from_ns, p, f_target):
    """From an open-loop pass: the output frequency and the vctrl that gives f_target, the
    reference receiver's delay, the feedback edges, the PFD's reset pulse, the divider's delay."""
    vdd = c["vdd"]
    tref = 1.0 / c["fref"]
    t = d[:, 0]
    ck = measure.edges(t, d[:, COL["ck0"]], vdd / 2)
    ckw = ck[ck > t_from_ns * 1e-9]
    if len(ckw) < 20:
        raise spice.SimulationError("open-loop pass: the VCO gave %d edges" % len(ckw))
    f1 = (len(ckw) - 1) / (ckw[-1] - ckw[0])
    # vctrl is not quite the preset during the pass (the supply ramp couples into it, and it
    # leaks on the filter while the pump is off): f1 belongs to vctrl's mean over its window
    v = d[:, COL["xrudi.vctrl"]]
    inwin = (t >= ckw[0]) & (t <= ckw[-1])
    v_mean = float(np.trapezoid(v[inwin], t[inwin]) / (t[inwin][-1] - t[inwin][0]))
    ref = measure.edges(t, d[:, COL["ref"]], vdd / 2)
    ref = ref[ref > 2 * tref]
    if len(ref) < 2:
        raise spice.SimulationError("open-loop pass: %d reference edges" % len(ref))
    # the reference source's rising crossings fall at phase + k tref: the receiver's delay
    ph = p.get("ref_phase_s", 0.0)
    d_rx = float(np.median((ref - ph) - np.round((ref - ph) * c["fref"]) / c["fref"]))
    fb = measure.edges(t, d[:, COL["fb"]], vdd / 2)
    out = {"f1": f1, "vctrl_target": v_mean + (f_target - f1) / p["kvco"], "d_rx": d_rx,
           "fb": fb, "t": t, "v": v}
    if "xrudi.up" in COL and d.shape[1] > COL["xrudi.div"]:
        t_p = max(2 * tref, t_from_ns * 1e-9)
        # the shorter of up and dn at each edge pair (the pump is off, the phase is free)
        out["pfd_pulse"] = min(pulse_width_min(t, d[:, COL["xrudi.up"]], vdd / 2, t_p),
                               pulse_width_min(t, d[:, COL["xrudi.dn"]], vdd / 2, t_p))
        div = measure.edges(t, d[:, COL["xrudi.div"]], vdd / 2)
        c2d = [td - ck[ck < td][-1] for td in div[div > t_p] if np.any(ck < td)]
        if not c2d:
            raise spice.SimulationError("open-loop pass: no divider edge after a clock edge")
        out["clk_to_div"] = float(np.median(c2d))
    return out


STUDY_SWITCHES = ("RUDI_BEHAVIOURAL",)   # the study switches (benches/study.py), and every
STUDY_PREFIXES = ("RUDI_LOOP_",)         # variable that starts with one of these


def study_settings(environ, behavioural=""):
    """The study switches set in `environ` (a mapping) and by --behavioural: RUDI_BEHAVIOURAL and
    every RUDI_LOOP_* variable (set to anything, even empty), and a non-empty --behavioural.
    Under signoff (SIGNOFF_DIR set) the bench refuses to run with any of them."""
    out = study.set_switches(STUDY_SWITCHES, environ, STUDY_PREFIXES)
    if behavioural:
        out.append("--behavioural %s" % behavioural)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--behavioural", default="", help="blocks to swap for stand-ins (studies)")
    ap.add_argument("--mode", choices=("frac", "int"), default="frac",
                    help="frac: fractional, N = 14 + 96/256 (bench loop); int: integer mode, "
                    "the DTC off, N = 14 (bench loop_int)")
    args = ap.parse_args()
    global MODE, NINT, FRAC
    MODE = args.mode
    if MODE == "int":
        NINT, FRAC = INT_NINT, 0
        if LOGIC != "ctrl":
            raise SystemExit("--mode int needs rudi_ctrl (rtl/rudi_ctrl_cosim.sv): integer mode is "
                             "a CTRL write")
    try:
        study.refuse_under_signoff(STUDY_SWITCHES, os.environ, STUDY_PREFIXES,
                                   ["--behavioural %s" % args.behavioural] if args.behavioural
                                   else [])
    except study.StudyRefused as e:
        raise SystemExit("error: %s" % e)
    beh = [b for b in (args.behavioural or os.environ.get("RUDI_BEHAVIOURAL", "")).split(",") if b]
    for b in beh:
        if b not in BLOCKS:
            raise SystemExit("unknown block %s" % b)

    t_start = time.time()
    # the longest chain of a signoff run: its runs take the next free ngspice slot before the
    # other benches' (benches/spice.py _Slot)
    spice.set_priority(spice.PRIORITY_LOOP)
    c = spice.corner()
    folder = c["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / "loop_cells.sp"
    cells = netlist_text(c, beh)
    netlist_path.write_text(cells)
    ports = subckt_ports(ROOT / "circuits" / "rudi.sp", "rudi")
    drv = band_driver()
    n_frac = NINT + FRAC / 256.0
    f_target = n_frac * c["fref"]
    tref_ns = 1e9 / c["fref"]
    tref = tref_ns * 1e-9
    vdd = c["vdd"]
    kind = LOGIC
    print("logic: %s" % ("rudi_ctrl (rtl/rudi_ctrl_cosim.sv)" if kind == "ctrl"
                         else "rudi_accum (rtl/rudi_accum.sv)"))
    print("mode: %s, N = %d + %d/256, %.5f GHz" % (
        "integer (CTRL.frac = 0, dtc_en = 0)" if MODE == "int" else "fractional", NINT, FRAC,
        f_target / 1e9))
    print("band_driver: %s%s" % (drv, "" if drv == "lg_drv_band" else
                                 " (lg_drv_band is not in benches/drivers.sp)"))
    print("max_step: %s" % MAX_STEP + ((", options: " + OPTIONS) if OPTIONS else ""))
    if GAIN_SCALE != 1.0:
        print("study: gain word scaled by %g (not a sign-off figure)" % GAIN_SCALE)

    t0 = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        p = presets(c, netlist_path, folder, f_target, pool, drv, filter_nodes(cells))
        tv = 1.0 / f_target
        # the gain word a trimmed loop holds: one VCO period in LSB, to the word's resolution
        # (the GAIN register's 7 fraction bits; rudi_accum's gain is a whole number)
        res = GAIN_FRACTION if kind == "ctrl" else 1
        gain = round(GAIN_SCALE * tv / p["lsb"] * res) / res
        if MODE != "int" and not 32 <= gain <= 255:
            raise spice.SimulationError("DTC gain word %g out of range (lsb %.3f ps)" % (
                gain, p["lsb"] * 1e12))
        if kind == "ctrl":
            # the pump code that the logic gives (its table, from the ratio): its mirror says
            from model.ctrl import RudiCtrl
            m = RudiCtrl()
            for a, v in ctrl_words(p, gain, True):
                m.write(a, v)
                m.clock("ref", False)
            for _ in range(6):
                m.clock("ref", False)
            icp = int(m.outputs()["icp"])
        else:
            icp = ICP_CODE
        pump_f = pool.submit(pump_currents, c, netlist_path, folder, icp)
        # the trim's step a code about mid, for the model (the logic's calibration may move bal)
        bal_f = [pool.submit(pump_currents, c, netlist_path, folder, icp, b)
                 for b in BAL_STEP_CODES]
        # the bias filters' settled levels: the DC operating point of the bias cell and its blocks
        p["filters"], filt_deck = filter_levels(c, netlist_path, folder, filter_nodes(cells),
                                                p["vctrl"])
        logic = {"kind": kind, "vvp": build_vvp(folder, kind)}
        print("preset_bands_run = %d" % len(p["f_mid"]))
        print("preset_band = %d" % p["band"])
        print("preset_vctrl_v = %.4f" % p["vctrl"])
        print("preset_kvco_ghz_per_v = %.4f" % (p["kvco"] / 1e9))
        print("preset_dtc_lsb_ps = %.4f" % (p["lsb"] * 1e12))
        print("preset_dtc_gain = %.4f" % gain)
        print("preset_dtc_offset_ps = %.3f" % (p["dtc_offset_clk"] * 1e12))
        print("preset_dtc_fit_residual_ps = %.3f" % (p["dtc_fit_resid"] * 1e12))
        if MODE == "int":
            print("gain word: not written in integer mode (GAIN keeps its reset value)")
            print("preset_dtc_bypass_delay_ps = %.3f" % (p["dtc_bypass"] * 1e12))
            print("preset_dtc_code0_delay_ps = %.3f" % (p["dtc_code0"] * 1e12))
            print("preset_dtc_int_mode_step_ps = %.3f" % (
                (p["dtc_bypass"] - p["dtc_code0"]) * 1e12))
        for blk, v in p["filters"].items():
            print("bias_filter_%s_level_v = %.5f (%s)" % (blk, v, filt_deck))
        print("pump_code = %d" % icp)
        print("preset_minutes = %.2f" % ((time.time() - t0) / 60))
        sys.stdout.flush()

        # pass 1: open loop, for the frequency at the preset, the phase of fb and the reference
        # receiver's delay; the reference source's rising crossings fall at whole periods
        if kind == "ctrl":
            sched = ctrl_schedule(PASS1_PHASE_NS, tref_ns)
            # the logic's outputs reach the blocks D_BIAS_NS after the reference source's edge
            # (the receiver, the bridges, the driver): the bias comes on then
            t_on = sched["bias_on"] + D_BIAS_NS
            fp = filter_presets(c, netlist_path, folder, list(p["filters"]), VCTRL_MID,
                                p["filters"], t_on)
            p["filters_ic"] = fp["ic"]
            for blk, v in p["filters_ic"].items():
                print("bias_filter_%s_ic_v = %.5f (DC level %.5f, droop %.3f mV)" % (
                    blk, v, p["filters"][blk], fp["droop"][blk] * 1e3))
            # what the passes measure starts AFTER_BACK_NS after the filters are back (their
            # lowest point) and the bias inputs are settled, as this run's droop run gives them
            ready = max(fp["back_ns"], fp["up_ns"]) + AFTER_BACK_NS
            gap = start_gap(PASS1_PHASE_NS, tref_ns, ready)
            sched = ctrl_schedule(PASS1_PHASE_NS, tref_ns, gap)
            print("bias_on_ns = %.3f" % t_on)
            print("bias_filters_back_ns = %.3f (%.3f ns after the bias is on)" % (
                fp["back_ns"], fp["back_ns"] - t_on))
            print("bias_settled_ns = %.3f (%.3f ns after the bias is on; within %.2f mV of the "
                  "DC levels)" % (fp["up_ns"], fp["up_ns"] - t_on, FILTER_TOL_V * 1e3))
            print("start_gap_cycles = %d (pump enable at %.3f ns, ready from %.3f ns)" % (
                gap, sched["enable"] + D_BIAS_NS, ready))
            logic["stim"] = "stim_pass1.txt"
            write_stimulus(folder / logic["stim"], sched, ctrl_words(p, gain, False), tref_ns)
            # from READY (the filters back and the bias inputs settled, plus AFTER_BACK_NS): at
            # ff_cold the bias inputs settle 3.4 ns after the filters' lowest point, and from
            # back + AFTER_BACK_NS the DTC's filter read 0.616 mV off its level (FILTER_TOL_V 0.5)
            t_from = ready
            t1_ns = sched["compare"] + tref_ns + 1.3
            print("pass1_window_ns = %.3f %.3f" % (t_from, t1_ns))
        else:
            t_from, t1_ns = 3.0, T_ENABLE_NS + tref_ns + 1.0
        ph1 = PASS1_PHASE_NS if kind == "ctrl" else 0.0
        p["ref_phase_s"] = ph1 * 1e-9
        n1 = run_pass(folder, "pass1", loop_deck(c, netlist_path, p, gain, p["vctrl"], None, ph1,
                                                t1_ns, "pass1.dat", logic, ports, drv, True), t1_ns)
        pump = pump_f.result()
        step_bal = bal_step(p["vctrl"], pump, *[q.result() for q in bal_f])
    d1 = read_wrdata(folder / "pass1.dat", 1 + len(SAVE) + len(SAVE_PASS1) + len(filter_save(p)))
    # the bias filters over what pass 1 measures: at their DC levels (the bias was up)
    col1 = {q: 1 + len(SAVE) + len(SAVE_PASS1) + k for k, q in enumerate(filter_save(p))}
    for blk, lv in p["filters"].items():
        vf = d1[:, col1["xrudi.x%s.ibf" % blk]]
        dev = period_mean_deviation(d1[:, 0], vf, lv, t_from * 1e-9, d1[-1, 0], tref_ns * 1e-9)
        peak = filter_deviation(d1[:, 0], vf, lv, t_from * 1e-9, d1[-1, 0])
        print("pass1_bias_filter_%s_deviation_mv = %.3f (the largest of its means over each "
              "reference period from %.3f ns; its largest |v - level| %.3f mV)" % (
                  blk, dev * 1e3, t_from, peak * 1e3))
        if dev > FILTER_TOL_V:
            raise spice.SimulationError("pass 1: %s's bias filter %.3f mV off its DC level %.5f V "
                                        "over a reference period after %.3f ns: the bias is not "
                                        "settled" % (blk, dev * 1e3, lv, t_from))
    f = pass_figures(c, d1, t_from, p, f_target)
    print("pass1_f_ghz = %.5f" % (f["f1"] / 1e9))
    print("pass1_time_points = %s" % n1)
    print("ref_receiver_delay_ps = %.2f" % (f["d_rx"] * 1e12))
    print("pfd_reset_pulse_ps = %.2f" % (f["pfd_pulse"] * 1e12))
    print("mmd_clk_to_div_ps = %.2f" % (f["clk_to_div"] * 1e12))
    pfd_pulse, clk_to_div, d_rx = f["pfd_pulse"], f["clk_to_div"], f["d_rx"]
    vctrl_target = f["vctrl_target"]
    f1 = f["f1"]

    def place(fb_edges, f_now, t_lo):
        """The feedback edge after t_lo (moved by the frequency correction) and the first
        compared reference edge START_ERROR_PS after it."""
        fbs = fb_edges[fb_edges > t_lo]
        if len(fbs) < 1:
            raise spice.SimulationError("open-loop pass: no feedback edge after %g s" % t_lo)
        # with the corrected vctrl the fb edge moves by about (f_now - f_target)/f_target * t
        t_fb = fbs[0] + (f_now / f_target - 1.0) * fbs[0]
        return t_fb + START_ERROR_PS * 1e-12

    if kind == "ctrl":
        # the logic's start (reset, writes, bias on) is timed by the reference edges, so the
        # reference keeps pass 1's phase through it, and its phase is then moved by shift_s,
        # smoothly, between the CTRL write and the pump's enable (the pump is off, the logic only
        # counts those edges): its edges from the enable on come shift_s later, and the first
        # compared one START_ERROR_PS after the feedback edge before it
        r_cmp = sched["compare"] * 1e-9 + d_rx
        t_fb = place(f["fb"], f1, r_cmp - START_ERROR_PS * 1e-12 - 0.5 * tref) \
            - START_ERROR_PS * 1e-12
        shift = t_fb + START_ERROR_PS * 1e-12 - r_cmp
        t_ref_first = r_cmp + shift
        t_en = sched["enable"] * 1e-9 + d_rx + shift
        vctrl0 = p["vctrl"] + vctrl_target - float(np.interp(t_en, f["t"], f["v"]))
        logic["stim"] = "stim_pass2.txt"
        writes2 = ctrl_words(p, gain, True)
        write_stimulus(folder / logic["stim"], sched, writes2, tref_ns)
        logic["shift"] = (shift, (sched["write_last"] + 0.6 * tref_ns) * 1e-9,
                          (sched["enable"] - 0.6 * tref_ns) * 1e-9)
        sc = sched
        ref_first_ns = PASS1_PHASE_NS
        print("reference_phase_shift_ps = %.2f" % (shift * 1e12))
    else:
        t_ref_first = place(f["fb"], f1, T_ENABLE_NS * 1e-9)
        t_en = t_ref_first - 0.5 * tref
        # the initial condition that puts vctrl at its target when the pump is enabled, as
        # pass 1 shows vctrl moving from its initial condition to t_en
        vctrl0 = p["vctrl"] + vctrl_target - float(np.interp(t_en, f["t"], f["v"]))
        ref_first_ns = (t_ref_first - d_rx) * 1e9
    # the model's plan of pass 2, from this run's presets and pass 1's measurements: the vctrl
    # offset that leaves the slow mode unexcited, and the settling cycles
    print("pump_bal_step_pct = %.4f (a trim code at %.4f V, codes %d and %d)" % (
        step_bal * 100, p["vctrl"], *BAL_STEP_CODES))
    params = model_params(c, p, pump, pfd_pulse, clk_to_div, lpf_values(cells, c), step_bal)
    plan = settle_plan(params, p, gain, icp, t_ref_first, tref, kind)
    off = plan["offset_v"]
    # the offset makes the ring run faster by kvco * off from its start: its feedback edges come
    # earlier by that share of their time, so the reference is placed earlier alike
    d_off = p["kvco"] * off / f_target * t_ref_first
    t_ref_first -= d_off
    t_en -= d_off
    if kind == "ctrl":
        shift -= d_off
        logic["shift"] = (shift,) + logic["shift"][1:]
        print("reference_phase_shift_slow_preset_ps = %.2f" % (shift * 1e12))
    else:
        ref_first_ns = (t_ref_first - d_rx) * 1e9
    vctrl0 = p["vctrl"] + vctrl_target - float(np.interp(t_en, f["t"], f["v"])) + off
    settle = plan["settle"] if SETTLE_CYCLES == "model" else SETTLE_CYCLES
    band_s = SETTLE_LSB * p["lsb"]
    print("target_vctrl_v = %.4f" % vctrl_target)
    print("slow_mode_vctrl_offset_mv = %.4f" % (off * 1e3))
    print("start_vctrl_v = %.5f" % vctrl0)
    print("settle_band_ps = %.3f (%g DTC LSB)" % (band_s * 1e12, SETTLE_LSB))
    print("model_settle_cycles = %s" % (plan["settle"] if plan["settle"] is not None
                                         else "over %d" % SETTLE_MAX))
    print("model_settle_cycles_without_slow_preset = %s" % plan["settle_plain"])
    print("settle_cycles = %d%s" % (settle, "" if SETTLE_CYCLES == SETTLE_FIXED and not _SETTLE_ENV
                                    else " (study: RUDI_LOOP_SETTLE_CYCLES)"))
    sys.stdout.flush()

    # pass 2: the closed loop
    cycles = settle + LAST
    tstop = t_ref_first * 1e9 + cycles * tref_ns + 0.5
    t_sim = time.time()
    n2 = run_pass(folder, "pass2", loop_deck(c, netlist_path, p, gain, vctrl0,
                                            t_en * 1e9 if kind != "ctrl" else None,
                                            ref_first_ns, tstop, "pass2.dat", logic,
                                            ports, drv, False), tstop)
    sim_s = time.time() - t_sim
    d2 = read_wrdata(folder / "pass2.dat", 1 + len(SAVE) + len(filter_save(p)))
    t = d2[:, 0]
    ref = measure.edges(t, d2[:, COL["ref"]], vdd / 2)
    fb = measure.edges(t, d2[:, COL["fb"]], vdd / 2)
    ck = measure.edges(t, d2[:, COL["ck0"]], vdd / 2)
    ref = ref[ref > t_ref_first - 0.25 * tref]
    fig = measure.lock_figures(ref, fb, ck, n_frac, c["fref"], last=LAST)
    initial = measure.initial_phase_error(ref, fb, c["fref"])
    # the phase error and vctrl at every reference edge, for the plot and the model comparison
    _, dt = measure.pair_edges(ref, fb, c["fref"])
    vref = np.interp(ref, t, d2[:, COL["xrudi.vctrl"]])
    np.savetxt(folder / "lock_trace.csv", np.column_stack([ref, dt * 1e12, vref]), delimiter=",",
               header="t_s,ref_minus_fb_ps,vctrl_v", comments="")
    # the logic against the edges that clocked it
    if kind == "ctrl":
        sch_s = {k: ([x * 1e-9 for x in v] if isinstance(v, list) else v * 1e-9)
                 for k, v in sc.items()}
        late_ps, n_late, n_wrong, n_clk = check_ctrl(t, d2, sch_s, writes2, tref, vdd)
        cp_rise = measure.edges(t, d2[:, COL["cp_en_b"]], vdd / 2, "rise")
        lock_rise = measure.edges(t, d2[:, COL["lock_b"]], vdd / 2, "rise")
    else:
        late_ps, n_late, n_wrong, n_clk = check_logic(t, d2, fb, 1.02e-9, gain, vdd)
        cp_rise = measure.edges(t, d2[:, COL["cp_en_b"]], vdd / 2, "rise")
        lock_rise = np.array([])
    if MODE == "int":
        # the words the blocks saw: dtc_en = 0 from the reset's release to the end (IDLE, then
        # integer mode), n = NINT and code 0 from the pump's enable to the end (before it the fb
        # domain runs the reset's fractional words until it takes the first CTRL write, three
        # falling fb edges after it, and the mirror check covers those cycles)
        t_rst = sc["reset"] * 1e-9 + 0.1e-9
        word_off = time_off_word(t, [d2[:, COL["%s_b" % n]] for n in WORD_NETS], NINT << 8,
                                 vdd, t_en)
        dtc_on = time_off_word(t, [d2[:, COL["dtc_en_b"]]], 0, vdd, t_rst)
    # the band lines' ripple over the window of the lock figures
    win = (t >= fig.window_s[0]) & (t <= fig.window_s[1])
    ripple = max(float(np.ptp(d2[win, COL["band%d" % k]])) for k in range(4))
    # each bias filter over the compared cycles: its input's mean (the level it settles to in
    # operation) and its own drift from the window's start to its end
    col2 = {q: 1 + len(SAVE) + k for k, q in enumerate(filter_save(p))}
    tw = t[win]
    for blk in p["filters"]:
        vi = d2[win, col2["xrudi.ib_%s" % blk]]
        vf = d2[win, col2["xrudi.x%s.ibf" % blk]]
        print("bias_filter_%s_input_mean_v = %.5f" % (blk, np.trapezoid(vi, tw) / (tw[-1] - tw[0])))
        print("bias_filter_%s_window_v = %.5f %.5f" % (blk, vf[0], vf[-1]))
        print("bias_filter_%s_drift_mv = %.3f" % (blk, (vf[-1] - vf[0]) * 1e3))
    source = "behavioural " + ",".join(beh) if beh else "transistors"
    print("source: %s" % source)
    print("initial_phase_error_ps = %.2f" % initial)
    print("phase_error_ps = %.3f" % fig.phase_error_ps)
    print("freq_error_ppm = %.3f" % fig.freq_error_ppm)
    print("cycles = %d" % cycles)
    # the window's first edge in the trajectory, and the trajectory's means at its two ends
    w0 = int(np.searchsorted(ref, fig.window_s[0]))
    from model import step as model_step
    open_mean = model_step.mean_error(dt, w0, 10)
    last_mean = model_step.mean_error(dt, len(dt) - 10, 10)
    print("window_first_cycle = %d" % w0)
    print("window_open_mean_error_ps = %.3f (first 10 cycles of the window)" % (open_mean * 1e12))
    print("window_last10_mean_error_ps = %.3f" % (last_mean * 1e12))
    if len(cp_rise):
        print("cp_en_before_first_compared_edge_ns = %.3f" % ((t_ref_first - cp_rise[0]) * 1e9))
    if kind == "ctrl":
        lk = lock_rise[lock_rise > t_ref_first - tref]
        print("logic_lock_after_first_compared_edge_ns = %s" % (
            "%.1f (cycle %.1f)" % ((lk[0] - t_ref_first) * 1e9, (lk[0] - t_ref_first) / tref)
            if len(lk) else "none"))
    print("logic_update_delay_max_ps = %.2f" % late_ps)
    print("logic_updates_late = %d" % n_late)
    print("logic_mismatches = %d" % n_wrong)
    print("logic_edges_checked = %d" % n_clk)
    print("band_ripple_mv = %.3f" % (ripple * 1e3))
    # the balance word the pump saw (the logic's bal with rudi_ctrl): its changes from the
    # reset on, the word it ended with, and the changes as times from the first compared edge
    # for the model
    t_bal0 = (sc["reset"] if kind == "ctrl" else 1.02) * 1e-9 + 0.1e-9
    bal_cols = [d2[:, COL["%s_b" % q]] for q in BAL_NETS]
    bal_ch = word_changes(t, bal_cols, vdd, t_bal0)
    bal_start = word_at(t, bal_cols, t_bal0, vdd)
    bal_end = word_at(t, bal_cols, t[-1], vdd)
    print("bal_word_start = %d" % bal_start)
    print("bal_word_end = %d" % bal_end)
    if bal_ch:
        print("bal_last_change_ns = %.3f (%.2f reference cycles from the first compared edge)"
              % (bal_ch[-1][0] * 1e9, (bal_ch[-1][0] - ref[0]) / tref))
        print("bal_changes = %s" % ", ".join("%d at cycle %.2f" % (w, (tc - ref[0]) / tref)
                                            for tc, w in bal_ch))
    else:
        print("bal_last_change_ns = none (bal %d from the reset through the run's end)"
              % bal_start)
    bal_model = [(tc - ref[0], w) for tc, w in bal_ch]
    if bal_start != BAL_MID:
        raise spice.SimulationError("the pump's balance word started at %d, not its reset code %d"
                                    % (bal_start, BAL_MID))
    # the bias filters at the pump's enable: at their DC levels (the bias was up)
    if len(cp_rise):
        for blk, lv in p["filters"].items():
            dev = period_mean_deviation(t, d2[:, col2["xrudi.x%s.ibf" % blk]], lv,
                                        cp_rise[0] - tref, cp_rise[0], tref)
            print("pass2_bias_filter_%s_at_enable_deviation_mv = %.3f (its mean over the reference "
                  "period before the pump's enable)" % (blk, dev * 1e3))
            if dev > FILTER_TOL_V:
                raise spice.SimulationError("pass 2: %s's bias filter %.3f mV off its DC level "
                                            "at the pump's enable: the bias is not settled"
                                            % (blk, dev * 1e3))
    if MODE == "int":
        print("int_mode_word_off_ns = %.3f" % (word_off * 1e9))
        print("int_mode_dtc_en_on_ns = %.3f" % (dtc_on * 1e9))
    behind = sum(spice_log_count(q, "xspice time is behind vtime") for q in folder.glob("pass*.log"))
    print("cosim_time_behind_messages = %d" % behind)
    print("pass2_time_points = %s" % n2)
    print("pass2_sim_minutes = %.2f" % (sim_s / 60))

    # the model from the same presets, initial error and measured parameters
    status = 0
    if MODE == "int":
        # for the record (the step below runs the model's DTC at code 0: see the docstring)
        params["dtc"]["bypass_s"] = p["dtc_bypass"]
    import json
    (folder / "loop_params.json").write_text(json.dumps(params, indent=1))
    try:
        from model import step as model_step
        # the pump's enable as the run had it (the bridge's cp_en edge), else as planned
        t_b = (t_ref_first - cp_rise[0]) if len(cp_rise) and 0 < t_ref_first - cp_rise[0] \
            <= 8 * tref else enable_before(kind, tref)
        res = model_run(params, p, gain, icp, off, float(dt[0]), len(dt), t_ref_first, tref, t_b,
                        bal_model)
        print("model_bal_changes = %d (the logic's, at cycles from the first compared edge; "
              "cp.bal_step %.4f %%)" % (len(bal_model), step_bal * 100))
        mm, k_worst = model_step.step_mismatch_pct(dt, res["err_s"], cycles=len(dt))
        np.savetxt(folder / "step_trace.csv",
                   np.column_stack([ref - ref[0], dt * 1e12, res["err_s"] * 1e12]),
                   delimiter=",", header="t_s,transistors_ps,model_ps", comments="")
        print("model_vctrl_enable_v = %.4f" % res["vctrl_enable"])
        print("step_worst_cycle = %d" % k_worst)
        print("step_mismatch_pct = %.2f" % mm)
    except (ImportError, AttributeError, ValueError) as e:
        # a model that can't run is a failure of the row, never a skip
        print("error: model_agreement not measured: %s: %s" % (type(e).__name__, e))
        status = 1

    cpu = {"preset": 0.0, "pass1": 0.0, "pass2": 0.0}
    for q in folder.glob("*.log"):
        if q.name == "command.log":
            continue
        try:
            sec = spice.cpu_seconds(q.read_text(errors="replace"))
        except spice.SimulationError:
            continue
        key = "pass2" if q.name.startswith("pass2") else (
            "pass1" if q.name.startswith("pass1") else "preset")
        cpu[key] += sec
    for key, sec in cpu.items():
        print("%s_cpu_minutes = %.2f" % (key, sec / 60))
    print("bench_minutes = %.2f" % ((time.time() - t_start) / 60))
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    me = resource.getrusage(resource.RUSAGE_SELF)
    print("python_cpu_minutes = %.2f" % ((me.ru_utime + me.ru_stime) / 60))
    # the bench's whole CPU: its ngspice and iverilog runs (every child waited for) and its own
    print("bench_cpu_minutes = %.2f" % ((ru.ru_utime + ru.ru_stime + me.ru_utime + me.ru_stime)
                                        / 60))
    print("window_open_settled = %d" % (1 if abs(open_mean) <= band_s else 0))
    if SETTLE_CYCLES == "model" and not abs(open_mean) <= band_s:
        print("error: the loop had not settled when the window opened: mean error %.3f ps over "
              "its first 10 cycles, outside %.3f ps (%g DTC LSB)" % (
                  open_mean * 1e12, band_s * 1e12, SETTLE_LSB))
        status = 1
    if initial < MIN_START_ERROR_PS:
        print("error: the loop started with %.1f ps of phase error, less than %g ps" % (
            initial, MIN_START_ERROR_PS))
        status = 1
    if n_late or n_wrong:
        print("error: the logic's outputs reached the blocks late or wrong (%d late, %d wrong)"
              % (n_late, n_wrong))
        status = 1
    if MODE == "int" and (word_off > 0 or dtc_on > 0):
        print("error: not integer mode: the blocks saw another n or code for %.3f ns, dtc_en "
              "high for %.3f ns" % (word_off * 1e9, dtc_on * 1e9))
        status = 1
    for q in ("pass1.dat", "pass2.dat"):
        (folder / q).unlink()
    return status


def spice_log_count(path, phrase):
    return path.read_text(errors="replace").lower().count(phrase)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as e:
        print("error: %s" % e)
        sys.exit(1)
