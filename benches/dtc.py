#!/usr/bin/env python3
"""dtc bench: delay against code of the constant-slope DTC (circuits/dtc.sp), fed by the bias cell.

Run by signoff as a command bench (signoff/rudi.toml, bench `dtc`, cells dtc and bias):
    signoff sim signoff/rudi.toml dtc --corner tt
It reads the corner through benches/spice.py corner() ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, the
corner's vdd) and runs every deck through spice.run() in $SIGNOFF_DIR. Every figure is made by
this run's own simulations in that folder: no result is read from another bench's run, another
run of this bench or a fault's copy.

What one run is (all schematic, transistors)
- clk: a pulse source (10 ps edges) through 1 kOhm and the source's own 2 fF into a kit inverter
  (src_inv, 4 fins): its output is the DTC's clk pin, as a VCO phase reaches it. Both ends of the
  output range are run: 3.0 GHz and 4.0 GHz.
- div: a PWL source through 1 kOhm and 2 fF into a kit inverter (2 fins), one pulse a trigger,
  rising half a clk period before the clk edge that retimes it and two clk periods wide, as the
  divider clocked by the same clk lines it up.
- Triggers: one every trigger_clks(fclk) clk periods, the fewest whole clk periods that last
  TRIGGER_MIN = 3.0 ns (12 at 4.0 GHz, 9 at 3.0 GHz), not one a reference period (4 ns): the
  delays do not depend on the spacing at 2.75 ns and over (below), and the DTC's idle time
  between triggers cost as much CPU a picosecond as its ramp.
- c0..c7 and en: the logic's inverted levels (PWL sources, 20 ps edges) into a one-stage logic
  output driver, lg_drv1 (benches/drivers.sp: one inverter of kit transistors, 4 fins a side, a
  logic cell's last stage, as the loop bench drives its logic lines), so each line reaches the DTC
  at the logic's level from a real output impedance. Against the two-stage lg_drv (1 then 4 fins) of
  the bench before (tt, 256 codes at 4.0 GHz and the 19 at 3.0 GHz, one run each) every code's delay
  was the same to 0.0001 ps (at ss_hot within 0.0067 ps) at the same time points and 0.08 % more
  iterations, with 99 BSIM-CMG devices in the deck against 117 (15 % fewer device evaluations; the
  note "dtc bench: where its CPU goes", section "2026-12-20: one-stage logic drivers"). Each code is
  applied CODE_AFTER = 1.6 ns after the div edge of the previous trigger, after that trigger's `out`
  has risen (checked in every run: `out` after the code change fails it) and while the DTC is in
  reset, 1.525 ns (4.0 GHz) or 1.567 ns (3.0 GHz) before the next retiming clk edge; one code a
  trigger. In the product the code changes on the fb edge, that is on `out` (rtl/rudi_ctrl.sv: the
  accumulator is clocked by clk_fb), so any delay that ends before the next div edge is served;
  the bench's fixed change time has to come after the slowest corner's code-255 `out`. (The bench
  before changed the code 1.3 ns after div with triggers 2.75 ns apart: the slow process at -20 C
  put the high codes' `out` up to 0.10 ns past it with the bias cell before, and its runs failed
  there; docs/notes/dtc-bench-code-change.md.)
- ib: the bias cell's ib_dtc output; ib_cp and ib_vco end in ib_sink loads.
- out: loaded by the PFD's input (pfd_in_load) and {cwire}.
- The supply is at vdd from t = 0, and the run starts from its dc operating point, with the ramp
  in reset (the latch node sb held high by .ic for the operating point: without it gmin
  stepping found the latch's balance point, not reset, at every corner, with the DTC before too;
  docs/notes/dtc-input-mirror.md) and the flop's dynamic node qb set high (div low): the DTC's
  mirror filter (a time
  constant of 0.5 us) starts at its own dc level instead of charging from zero over
  microseconds, which would move every delay by picoseconds during a run.
The codes are visited in a scrambled order (code = 167 i mod 256), so each trigger follows a very
different code and the reset has to take the full new code; runs take SLICE = 128 codes each (at
most WORKERS = 2 at once, one ngspice thread a run), each after WARMUP trigger(s) that are not used.
Each run ends at its last trigger's code change.

Spacing (the note "dtc bench: where its CPU goes, and what was tried to cut it", its section
"2026-12-19: triggers closer together"; each code against the same code of runs with one trigger
every 4 ns and the code change 2.3 ns after div, the timing of commit 30e8ecc): the reset after
a code change settles with the corner. At tt (all 256 codes, 4.0 GHz) triggers 2.0 ns apart moved
every code by 0.061 ps at most, 1.5 ns apart by up to 17 ps (the code change 0.325 ns before the
next retiming edge: mostly the new code's bit 7); at ss_hot 2.0 ns apart moved codes by up to
4.6 ps (INL 5.8 ps) and 2.75 ns apart by 0.047 ps at most (the first 64 codes of the order).
Triggers timed to each code (the code changed 40 ps after the expected `out`, the next retiming
edge 0.825 ns after the change; tt) moved codes by up to 0.25 ps, more after a short trigger: not
taken. The first trigger after the operating point is no measurement (57 ps off for code 0 at tt):
one warm-up trigger a run.
The bench at tt against commit 30e8ecc's (one run each): every 4.0 GHz code within 0.033 ps,
every 3.0 GHz code within 0.015 ps, 770 545 Newton iterations against 1 095 838 (853.7 against
1 016.7 ngspice CPU-seconds, on a loaded machine).

Codes: at 4.0 GHz all 256 codes (DNL needs every code); at 3.0 GHz the 19 codes of CODES_3G: both
ends and their neighbours (0, 1, 2, 254, 255: the end-point line and full scale), the carries
31/32, 63/64, 95/96, 127/128, 159/160, 191/192, 223/224 (the INL's bow peaks near code 95: on
these 19 codes the 4.0 GHz INL was 0.34 / 0.67 / 0.18 ps against 0.34 / 0.70 / 0.22 ps over all
256 at tt / ss_hot / ff_cold, in earlier runs), and 19 triggers to check the one-shot on. A
trigger at 4.0 GHz cost about 1050 time points (3 ps steps over 2.75 ns, the trigger period
before) and 2700 Newton iterations of 99 BSIM-CMG devices; at 3.0 ns about a twelfth more.
The rows print the worse of the two frequencies: full_scale_ps the smaller, inl_ps the larger
(the 3.0 GHz INL is over its 19 codes, against its own end-point line: a lower bound of that
frequency's INL over every code).

Delay of a code: from the clk pin's rising crossing of vdd/2 that retimes div to the `out` rising
crossing of vdd/2 (one .meas TRIG/TARG pair a trigger, so that a sub-ns figure keeps its digits).
Figures printed (name = number): full_scale_ps, inl_ps (the rows); for each clk frequency
(fclk_3g0_..., fclk_4g0_...): full_scale_ps, inl_ps, dnl_lsb (worst |step / lsb - 1|, 4.0 GHz
only: it needs every code), lsb_ps, offset_ps (the code-0 delay), int_mode_delay_ps (en = 0:
the code is ignored and the DTC gives its code-0 delay; mean over c = 0, 255, 0, 255),
int_mode_step_ps (int_mode_delay - offset: the step in the feedback edge when the mode changes at
code 0) and int_mode_spread_ps; ngspice_cpu_s, the sum of every run's ngspice CPU time (user +
sys, spice.run), ngspice_analysis_s, the sum of every run's "Total analysis time" as ngspice's
accounting (.option acct) gives it (it runs above the CPU time when the machine is loaded),
ngspice_iterations (the CPU measure that does not move with the machine's load), and, as
comments, each run's CPU, analysis time, device-load share, time points and iterations. Writes
$SIGNOFF_DIR/dtc_delay.csv (corner, fclk_ghz, code, delay_ps). lsb_ps, offset_ps and
int_mode_delay_ps without a prefix are the 4.0 GHz ones. Exits non-zero if any run fails or its
log reports a failure (spice.run), or if for any trigger the delay can't be measured or its value
is not a number, the retiming edge is not within a clk period of the div edge, `out` rises after
the code change, or the next rise of `out` comes before the next div edge (one ramp a trigger:
the one-shot).

Time step: trap, at most MAXSTEP = 3 ps. Checked at tt on codes 0, 1, 2, 127, 128, 129, 254, 255
at 4.0 GHz (development runs of this deck on a development version of the circuit,
docs/notes/dtc-bench.md): against 1 ps, the delays moved by 0.69 ps, nearly all of it common to
every code; after the end-point line, by 0.065 ps at most (2 ps: 0.034 ps; 5 ps: 0.26 ps). Steps
of 6 ps and more stopped with "timestep too small" (`--maxstep` reruns that check), at the ramp's
start or its reset (the same note, section "Timestep too small" above 3 to 5 ps).

Stable functions (SI units, spice.run, spice.SimulationError when they can't measure):
code_delays(c, netlist_path, folder, codes, fclk_hz), the delay (s) of each code;
all_code_delays(c, netlist_path, folder, fclk_hz), every code's delay, indexed by code: 256
codes in two runs of 128, measured by each caller's own run (this bench at 4.0 GHz, and the
model bench);
bypass_delay(c, netlist_path, folder), the integer-mode delay (s), for the model bench;
filter_level(c, netlist_path, folder), the dc level (V) of the DTC's mirror filter node xdtc.ibf,
for the .ic of decks that power up from zero.
"""
import argparse
import concurrent.futures as cf
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402

FCLKS = (4.0e9, 3.0e9)   # both ends of the output range: the DTC's clk is a VCO phase
NCODES = 256
WARMUP = 1               # triggers before the first measured one (with the first code)
TRIGGER_MIN = 3.0e-9     # shortest trigger period (a whole number of clk periods)
CODE_AFTER = 1.6e-9      # code change, after the div edge
T0 = 1.0e-9              # first retiming clk edge (source edge) after the start
RSRC = "1k"              # source resistance of the clk and div sources
CSRC = "2f"              # and their own output capacitance
MAXSTEP = "3p"
# Newton convergence: 1 nA and 10 uV absolute (ngspice's defaults 1 pA and 1 uV) under the
# relative 1e-3; the ramp current is 50 uA and the nodes swing 0.7 V. 7.7 % fewer iterations at
# the same time points; at tt (256 codes, 4.0 GHz) it moved full scale by 0.003 ps, the INL by
# 0.003 ps and a code's INL by 0.070 ps at most (0.041 ps on the 19 codes of CODES_3G)
# (the note "dtc bench: where its CPU goes", its table of time step and tolerances)
TOLERANCES = "abstol=1e-9 vntol=1e-5"
SLICE = 128              # codes a run
WORKERS = 2              # runs at once (each waits for one of its run's ngspice slots)
# codes at 3.0 GHz (visited in the scrambled order): both ends (the end-point line and full scale),
# the major carries 31/32, 63/64, 95/96, 127/128, 159/160, 191/192, 223/224 and codes 1, 2, 254
# next to the ends; the INL's bow peaks near code 95 at every corner run so far
CODES_3G = (0, 1, 2, 31, 32, 63, 64, 95, 96, 127, 128, 159, 160, 191, 192, 223, 224, 254, 255)


def code_order():
    """The 256 codes in a scrambled order (167 i mod 256): each follows a very different code."""
    return [(167 * i) % NCODES for i in range(NCODES)]


def trigger_clks(fclk):
    """clk periods from one trigger to the next: the fewest whole periods that last TRIGGER_MIN."""
    return int(math.ceil(TRIGGER_MIN * fclk - 1e-6))


def pwl(points):
    return "pwl(%s)" % " ".join("%.6e %.6g" % (t, v) for t, v in points)


def deck(c, netlist_path, codes, fclk, en_level=1, tag="", maxstep=None, cells=None):
    """One transient: WARMUP triggers with codes[0], then one trigger a code, a trigger every
    trigger_clks(fclk) clk periods, each code applied CODE_AFTER after the div edge of the
    trigger before it. Returns the deck, for each measured trigger (div edge, code change, next
    div edge), and the clk period. CELLS (bench mismatch: one drawn die): None for the netlist's
    own bias and dtc, or (bias subckt name, dtc subckt name, a file of them to .include)."""
    vdd = c["vdd"]
    tclk = 1.0 / fclk
    nclk = trigger_clks(fclk)
    if not 0 < CODE_AFTER < nclk * tclk:
        raise spice.SimulationError("code change %.4g s after div, trigger period %.4g s" % (
            CODE_AFTER, nclk * tclk))
    seq = [codes[0]] * WARMUP + list(codes)
    ntrig = len(seq)
    tedge = [T0 + j * nclk * tclk for j in range(ntrig)]   # source edge of each retiming edge
    tdiv = [t - tclk / 2 for t in tedge]          # div source edge, half a clk period earlier
    tchg = [t + CODE_AFTER for t in tdiv]         # code change after each trigger
    tr = 15e-12
    # div source (inverted by its driver): high, except a pulse two clk periods wide
    divp = [(0, vdd)]
    for t in tdiv:
        divp += [(t, vdd), (t + tr, 0), (t + 2 * tclk, 0), (t + 2 * tclk + tr, vdd)]
    bits = []
    for b in range(8):
        def lvl(code):
            # the source gives the bit's inverted level: its one-stage driver (lg_drv1) inverts
            return 0.0 if (code >> b) & 1 else vdd
        pts = [(0, lvl(seq[0]))]
        for j in range(1, ntrig):
            pts += [(tchg[j - 1], lvl(seq[j - 1])), (tchg[j - 1] + 20e-12, lvl(seq[j]))]
        bits.append(pwl(pts))
    tstop = tchg[-1]                              # the last trigger's code change
    L = ["* dtc bench %s, clk %.2f GHz, corner %s" % (tag, fclk / 1e9, c["name"]),
         ".include %s" % c["header"],
         ".include %s" % netlist_path,
         ".include %s" % (ROOT / "benches" / "drivers.sp")]
    bias_cell, dtc_cell, cells_path = "bias", "dtc", None
    if cells is not None:
        bias_cell, dtc_cell, cells_path = cells
        L.append(".include %s" % cells_path)
    L += [".option method=trap acct %s" % TOLERANCES,
         "vdd vdd 0 %g" % vdd,
         "vss vss 0 0",
         # clk: a pulse source through its source impedance into a kit inverter: the clk pin
         "vclks clks 0 pulse(%g 0 %.6e 10p 10p %.6e %.6e)" % (vdd, T0, tclk / 2 - 10e-12, tclk),
         "rclk clks clkd %s" % RSRC, "csclk clkd vss %s" % CSRC,
         "xclkd vdd vss clkd clk src_inv",
         # div: a PWL source through its source impedance into a kit inverter
         "vdivs divs 0 %s" % pwl(divp),
         "rdiv divs divd %s" % RSRC, "csdiv divd vss %s" % CSRC,
         "Ndivp div divd vdd vdd pmos_rvt l=20n nfin=2",
         "Ndivn div divd vss vss nmos_rvt l=20n nfin=2",
         # en and the code: the logic's inverted levels into a one-stage logic output driver
         # (lg_drv1: one inverter of kit transistors, a logic cell's last stage)
         "vens ens 0 %g" % (0.0 if en_level else vdd),
         "xend vdd vss ens en lg_drv1"]
    for b in range(8):
        L += ["vc%d cs%d 0 %s" % (b, b, bits[b]), "xcd%d vdd vss cs%d c%d lg_drv1" % (b, b, b)]
    L += ["xbias vdd vss vdd ib_cp ib_dtc ib_vco %s" % bias_cell,
          "xlcp ib_cp vss ib_sink", "xlvco ib_vco vss ib_sink",
          "xdtc vdd vss div clk en c0 c1 c2 c3 c4 c5 c6 c7 ib_dtc out %s" % dtc_cell,
          "xpfd vdd vss out pfd_in_load",
          "cw_div div vss {cwire}", "cw_out out vss {cwire}", "cw_ib ib_dtc vss {cwire}",
          # the dc operating point at t = 0: the ramp in reset (latch reset, ramp node at vdd,
          # out high) and the flop's dynamic node qb high (div low), which floats while clk is
          # low and is set by .ic for the operating point only; the latch node sb too: the
          # operating point takes gmin stepping, which left the nodesets and found the latch's
          # balance point (s about 0.43 V, t at the comparator's trip, the DTC's mirror out of
          # saturation) at every corner (docs/notes/dtc-input-mirror.md)
          ".nodeset v(xdtc.sb)=%g v(xdtc.s)=0 v(xdtc.t)=%g v(xdtc.ob)=0 v(out)=%g v(xdtc.q)=0"
          " v(xdtc.cmp)=0" % (vdd, vdd, vdd),
          ".ic v(xdtc.qb)=%g v(xdtc.sb)=%g" % (vdd, vdd)]
    # the bias cell's core at its own operating point (benches/spice.py bias_nodeset and
    # bias_levels: the cell alone, once a netlist): a drawn die's at ss_hot failed both gmin and
    # source stepping without a guess (bench mismatch, the bias cell before the one of today);
    # the cell's levels move with the crossing (n1 0.32 to 0.46 V), where one fixed guess
    # does not
    L.append(spice.bias_nodeset("xbias", vdd, spice.bias_levels(
        c, netlist_path if cells is None else cells_path, bias_cell)))
    L.append(".tran 1p %.6e 0 %s" % (tstop, maxstep or MAXSTEP))
    half = vdd / 2
    for j in range(WARMUP, ntrig):
        k = j - WARMUP
        L.append(".meas tran tclk%d WHEN v(clk)=%g RISE=1 TD=%.6e" % (k, half, tdiv[j]))
        L.append(".meas tran dly%d TRIG v(clk) VAL=%g RISE=1 TD=%.6e TARG v(out) VAL=%g RISE=1 "
                 "TD=%.6e" % (k, half, tdiv[j], half, tdiv[j]))
        if j + 1 < ntrig:
            # the next rise of out must belong to the next trigger: one ramp a div edge
            L.append(".meas tran nxt%d WHEN v(out)=%g RISE=2 TD=%.6e" % (k, half, tdiv[j]))
    L.append(".end")
    limits = [(tdiv[j], tchg[j], tdiv[j + 1] if j + 1 < ntrig else tstop)
              for j in range(WARMUP, ntrig)]
    return "\n".join(L) + "\n", limits, tclk


def run_stats(log):
    """ngspice's own account of a run (.option acct): analysis time, load time, time points."""
    def num(pat):
        m = re.search(pat, log)
        return float(m.group(1)) if m else None
    return {"cpu_s": num(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)"),
            "load_s": num(r"Transient load time = ([0-9.eE+-]+)"),
            "points": num(r"Transient timepoints = ([0-9]+)"),
            "iterations": spice.transient_iterations(log),
            "ngspice_cpu_s": num(r"spice\.run: ngspice cpu_s = ([0-9.]+)")}


def run_codes(c, netlist_path, folder, name, codes, fclk, en_level=1, stats=None, cells=None):
    """One run: the delay (s) of each code, in order; raises spice.SimulationError. CELLS as
    deck() takes it."""
    text, limits, tclk = deck(c, netlist_path, codes, fclk, en_level, name, cells=cells)
    log = spice.run(folder, name, text)
    if stats is not None:
        stats[name] = run_stats(log)
    vals, errs, delays = {}, [], []
    for m in re.finditer(r"^\s*(tclk\d+|dly\d+|nxt\d+)\s*=\s*(\S+)", log, re.M):
        try:
            vals[m.group(1)] = float(m.group(2))
        except ValueError:
            errs.append("%s: unparsed value %r" % (m.group(1), m.group(2)))
        if not math.isfinite(vals.get(m.group(1), 0.0)):
            errs.append("%s: not a number (%s)" % (m.group(1), m.group(2)))
    for k in range(len(codes)):
        a, dl = vals.get("tclk%d" % k), vals.get("dly%d" % k)
        if a is None or dl is None:
            errs.append("trigger %d (code %d): delay not measured" % (k, codes[k]))
            continue
        tdiv, tchange, tnext = limits[k]
        if not tdiv < a < tdiv + tclk:
            errs.append("trigger %d: retiming edge at %.4e not within a clk period of div" % (k, a))
        if not (0 < dl and a + dl < tchange):
            errs.append("trigger %d: out at %.4e not before the code change at %.4e" % (
                k, a + dl, tchange))
        nxt = vals.get("nxt%d" % k)
        if k + 1 < len(codes) and (nxt is None or not nxt > tnext):
            errs.append("trigger %d: a second out edge at %s before the next div edge at %.4e"
                        % (k, nxt, tnext))
        delays.append(dl)
    if errs:
        raise spice.SimulationError("%s: %s" % (name, "; ".join(errs[:5])))
    return delays


def code_delays(c, netlist_path, folder, codes, fclk_hz, stats=None):
    """The delay (s) of each code in `codes`, in the same order: from the retiming clk edge to
    `out`, with the DTC clocked at fclk_hz, one trigger every trigger_clks(fclk_hz) clk periods
    (TRIGGER_MIN or just over), en = 1. Runs of SLICE codes through spice.run, at most WORKERS at once.
    Raises spice.SimulationError if any delay can't be measured."""
    codes = [int(k) for k in codes]
    if not codes or any(not 0 <= k < NCODES for k in codes):
        raise spice.SimulationError("codes must be a non-empty list of 0..255: %r" % (codes[:8],))
    slices = [codes[i:i + SLICE] for i in range(0, len(codes), SLICE)]
    tag = "%.0fm" % (fclk_hz / 1e6)
    out = [None] * len(slices)
    with cf.ThreadPoolExecutor(max_workers=min(WORKERS, len(slices))) as ex:
        futs = {ex.submit(run_codes, c, netlist_path, folder, "dtc_%s_s%d" % (tag, i), s,
                          fclk_hz, 1, stats): i for i, s in enumerate(slices)}
        for fu in cf.as_completed(futs):
            out[futs[fu]] = fu.result()
    return [d for s in out for d in s]


def all_code_delays(c, netlist_path, folder, fclk_hz, stats=None):
    """The delay (s) of every code 0..255, indexed by code, at fclk_hz: code_delays over the
    scrambled order (code_order), run in FOLDER by the calling bench's own run (the dtc bench for
    its 4.0 GHz figures, the model bench for its parameter file: each measures its own, nothing
    is read from another run). Raises spice.SimulationError if any delay can't be measured or is
    not a delay between 0 and 10 ns."""
    order = code_order()
    d = code_delays(c, netlist_path, folder, order, fclk_hz, stats)
    if len(d) != NCODES:
        raise spice.SimulationError("code delays: %d delays, not %d" % (len(d), NCODES))
    by_code = [None] * NCODES
    for k, v in zip(order, d):
        by_code[k] = float(v)
    if not all(0 < x < 1e-8 for x in by_code):
        raise spice.SimulationError("code delays: a delay outside 0..10 ns")
    return by_code


def bypass_delay(c, netlist_path, folder, fclk_hz=3.6e9):
    """The integer-mode delay (s) with dtc_en = 0: from the retiming clk edge to `out`, the mean
    over c = 0 and 255 (the code is ignored: it is the code-0 ramp). One run through spice.run;
    raises spice.SimulationError if it can't be measured or if it moves with c by over 1 ps."""
    d = run_codes(c, netlist_path, folder, "dtc_%.0fm_bypass" % (fclk_hz / 1e6), [0, 255],
                  fclk_hz, 0)
    if max(d) - min(d) > 1e-12:
        raise spice.SimulationError("integer-mode delay moves with c: %s s" % d)
    return sum(d) / len(d)


def filter_level(c, netlist_path, folder):
    """The dc level (V) of the DTC's mirror filter node xdtc.ibf, fed by the bias cell: for the
    .ic of decks that power up from zero (the filter's time constant is 0.5 us). From the dc
    operating point of this bench's deck (ramp in reset), read at its first time point."""
    text, _, _ = deck(c, netlist_path, [0], 4.0e9, 1, "filter level")
    text = re.sub(r"^\.tran .*$", ".tran 1p 2p", text, flags=re.M)
    text = re.sub(r"^\.meas .*\n", "", text, flags=re.M)
    text = text.replace("\n.end\n", "\n.meas tran vibf FIND v(xdtc.ibf) AT=1p\n"
                        ".meas tran vib FIND v(ib_dtc) AT=1p\n.end\n")
    log = spice.run(folder, "dtc_filter_level", text)
    m = re.search(r"^\s*vibf\s*=\s*([-+0-9.eE]+)", log, re.M)
    n = re.search(r"^\s*vib\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not (m and n):
        raise spice.SimulationError("dtc_filter_level: filter node not measured")
    v, vib = float(m.group(1)), float(n.group(1))
    if not (0.1 < v < c["vdd"] and abs(v - vib) < 0.01):
        raise spice.SimulationError("dtc_filter_level: ibf %.4f V against ib %.4f V" % (v, vib))
    return v


def figures(delay):
    """full scale, INL against the end-point line, LSB and offset from {code: delay} (codes 0 and
    255 needed); DNL only when every code is there."""
    if 0 not in delay or NCODES - 1 not in delay:
        raise spice.SimulationError("codes 0 and 255 are needed for the end-point line")
    d0, d255 = delay[0], delay[NCODES - 1]
    fs = d255 - d0
    if not fs > 0:
        raise spice.SimulationError("full scale %.4g s is not positive" % fs)
    lsb = fs / (NCODES - 1)
    inl = max(abs(delay[k] - (d0 + lsb * k)) for k in delay)
    dnl = None
    if sorted(delay) == list(range(NCODES)):
        dnl = max(abs((delay[k + 1] - delay[k]) / lsb - 1) for k in range(NCODES - 1))
    return {"full_scale": fs, "inl": inl, "dnl": dnl, "lsb": lsb, "offset": d0}


def fname(f):
    return "fclk_%dg%d" % (int(f // 1e9), int(round(f % 1e9 / 1e8)))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--codes", help="comma-separated codes (development only: no row figures)")
    ap.add_argument("--maxstep", help="maximum time step (development only: no row figures)")
    a = ap.parse_args()
    global MAXSTEP
    if a.maxstep:
        MAXSTEP = a.maxstep
    c = spice.corner()
    folder = c["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = c["netlist"]
    order = code_order()
    plan = {FCLKS[0]: order, FCLKS[1]: [k for k in order if k in CODES_3G]}
    if a.codes or a.maxstep:
        sub = [int(x) for x in (a.codes or "0,255").split(",")]
        plan = {f: sub for f in FCLKS}
    stats, res, intd = {}, {}, {}
    dev = bool(a.codes or a.maxstep)
    if not dev:
        d = all_code_delays(c, netlist_path, folder, FCLKS[0], stats)
        res[FCLKS[0]] = dict(enumerate(d))
        print("# %s: all 256 codes, this bench's own runs" % fname(FCLKS[0]))
    # the other runs, at most WORKERS at once: the codes at 3.0 GHz (every code in development),
    # and integer mode (en = 0: the code is ignored) with codes 0, 255, 0, 255 at each clock
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        codes_runs = {f: ex.submit(code_delays, c, netlist_path, folder, plan[f], f, stats)
                      for f in FCLKS if f not in res}
        int_runs = {f: ex.submit(run_codes, c, netlist_path, folder, "dtc_%.0fm_int" % (f / 1e6),
                                 [0, 255, 0, 255], f, 0, stats) for f in FCLKS}
        for f, fu in codes_runs.items():
            res[f] = dict(zip(plan[f], fu.result()))
        for f, fu in int_runs.items():
            intd[f] = fu.result()
    cpu = sum(s["cpu_s"] or 0 for s in stats.values())
    missing = [n for n, s in stats.items() if s["ngspice_cpu_s"] is None]
    if missing:
        raise spice.SimulationError("no ngspice CPU time in the log of %s" % ", ".join(missing))
    user_sys = sum(s["ngspice_cpu_s"] for s in stats.values())
    for name in sorted(stats):
        s = stats[name]
        print("# %s: ngspice %.1f s CPU, %.1f s analysis (device load %.0f %%), %d time points, "
              "%d iterations" % (name, s["ngspice_cpu_s"], s["cpu_s"] or -1,
                                 100 * (s["load_s"] or 0) / (s["cpu_s"] or 1),
                                 s["points"] or -1, s["iterations"] or -1))
    with open(folder / "dtc_delay.csv", "w") as fh:
        fh.write("corner,fclk_ghz,code,delay_ps\n")
        for f in FCLKS:
            for k in sorted(res[f]):
                fh.write("%s,%.2f,%d,%.4f\n" % (c["name"], f / 1e9, k, res[f][k] * 1e12))
    if dev:
        for f in FCLKS:
            print("%s:" % fname(f), " ".join("%d:%.3f" % (k, res[f][k] * 1e12) for k in plan[f]))
            print("  en=0:", " ".join("%.3f" % (x * 1e12) for x in intd[f]))
        print("dtc bench: development subset, no figures")
        sys.exit(1)
    figs = {f: figures(res[f]) for f in FCLKS}
    for f in FCLKS:
        g, fg = fname(f), figs[f]
        im = sum(intd[f]) / len(intd[f])
        print("%s_codes = %d" % (g, len(res[f])))
        print("%s_full_scale_ps = %.3f" % (g, fg["full_scale"] * 1e12))
        print("%s_inl_ps = %.4f" % (g, fg["inl"] * 1e12))
        if fg["dnl"] is not None:
            print("%s_dnl_lsb = %.4f" % (g, fg["dnl"]))
        print("%s_lsb_ps = %.4f" % (g, fg["lsb"] * 1e12))
        print("%s_offset_ps = %.3f" % (g, fg["offset"] * 1e12))
        print("%s_int_mode_delay_ps = %.3f" % (g, im * 1e12))
        print("%s_int_mode_step_ps = %.3f" % (g, (im - fg["offset"]) * 1e12))
        print("%s_int_mode_spread_ps = %.3f" % (g, (max(intd[f]) - min(intd[f])) * 1e12))
    f4 = FCLKS[0]
    print("lsb_ps = %.4f" % (figs[f4]["lsb"] * 1e12))
    print("offset_ps = %.3f" % (figs[f4]["offset"] * 1e12))
    print("int_mode_delay_ps = %.3f" % (sum(intd[f4]) / len(intd[f4]) * 1e12))
    print("ngspice_analysis_s = %.1f" % cpu)
    print("ngspice_cpu_s = %.1f" % user_sys)
    its = [s["iterations"] for s in stats.values()]
    if None in its:         # a count is never made up: say which logs lack it
        print("# ngspice_iterations: no count in %d of %d logs" % (its.count(None), len(its)))
    else:
        print("ngspice_iterations = %d" % sum(its))
    print("full_scale_ps = %.3f" % (min(figs[f]["full_scale"] for f in FCLKS) * 1e12))
    print("inl_ps = %.4f" % (max(figs[f]["inl"] for f in FCLKS) * 1e12))


if __name__ == "__main__":
    main()
