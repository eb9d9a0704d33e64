#!/usr/bin/env python3
"""Bench `model`: the loop model's rows at the corner that signoff gives, with every parameter
measured on this corner's schematic blocks in this run.

Run by signoff as a command bench (every block in `cell`):
    signoff sim signoff/rudi.toml model --corner tt

1. Block measurements through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, by the block benches'
   functions (each uses benches/spice.py run() and raises spice.SimulationError when it can't
   measure):
     vco.all_tuning_curves       every band's frequency at VCO_VCTRL_V (the vco bench's
                                 levels and sweep), run here
     dtc.all_code_delays         the delay of every code 0..255 (INL in it) at DTC_FCLK_HZ,
                                 run here
     blocks.pump_currents        i_up, i_dn of every pump code at CP_VCTRL_V; and, with
                                 --mismatch (bench model's command; its rows take the
                                 Plant without the trim: TRIM_NOTE) where the netlist's cp cell
                                 has the balance trim (bal0..bal5, bal_bits),
                                 the up current at every trim code at the lock point's pump code
                                 and BAL_VCTRL_V (one DC run a code, cp_bal_cC_bBB, the function
                                 bench blocks' trim_reach uses): cp.bal_bits, cp.bal_mid and
                                 cp.bal_step (the mean step a code between the end codes), and
                                 cp.bal_ratio (every code's up current over the mid code's),
                                 which the Plant takes, where the line 1 + bal_step (bal -
                                 bal_mid) misses one of codes 0, 16, 32, 48, 63 by more than half
                                 a step (bal_fit; the measurement and the choice in the file's
                                 notes)
     blocks.pfd_pulse            up/dn pulse width at zero phase error
     blocks.early_threshold      how far fb comes before ref where the early sampler flips
     blocks.hold_level           the vctrl that hold parks
     blocks.first_edge           the first edge of the PFD's decks, after the bias cell's start
     noise_vco.vco_noise         free-running phase noise (ISF and .noise) in the lock band at
                                 the lock point and at the two ends of the loop's vctrl range
                                 (vco_noise_points: 0.25 and 0.50 V, where the jitter row's
                                 worst points sit), each with the VCO's and the phase buffers'
                                 supply power over its steady cycle; params["noise"]["vco"] is
                                 the lock point's, params["noise"]["vco_points"] all three, and
                                 each output frequency of the rows takes the point nearest its
                                 vctrl (model/noise.py vco_point). Each call is one ngspice run
                                 at a time (op_workers=1) in the bench's pool of four.
     noise_cp.cp_noise, ref_noise  pump current noise at the lock point (white, flicker and
                                 the balance loop's band-pass peak), reference edge noise
     noise_dtc.dtc_noise         DTC edge noise
   Every one of these runs is this bench run's own, in $SIGNOFF_DIR: nothing is read from another
   bench's run. The pump noise takes the pulse width that pfd_pulse measured (cp_noise pulse_s).
   After them the bench prints the ngspice CPU of its runs by part (cpu_by_part, read from the
   runs' logs): a note, and ngspice_cpu_minutes_dtc_codes (the 256 codes' runs) and
   ngspice_cpu_minutes_blocks (every other run of the bench). docs/notes/model-bench-cpu.md has
   the figures.
   R1, C1, C2 come from the lpf cell of $SIGNOFF_NETLIST with the corner's rscale and cscale.
   And, where their benches provide them, dtc.bypass_delay (dtc_en = 0), mmd.clk_to_div and
   blocks.hold_settle (the hold approach's time constant); without them the model uses the code-0
   delay for the bypass, retimes on the next VCO edge and takes the hold time constant from the
   cp.sp header's settling figure (each says so in the parameter file's notes). A needed
   function that does not exist fails the bench ("not available: ..."): no figure is invented.
2. The parameter file: $SIGNOFF_DIR/model/params/CORNER.json (with --write-params also
   model/params/CORNER.json of the project, the committed copy; generated, with this script named
   as its generator).
3. The rows (model/rows.py): printed as `name = number`, bandwidth_mhz twice (lowest, highest).
   Beside jitter_ps (an estimate from .noise and the ISF, model/noise.py; the device noise is
   BSIM-CMG's built-in default, as the kit's model card sets no noise parameter, and the printed
   label says so and names the blocks left out): the VCO noise points with the grid points that
   took each; jitter_white_x2_ps and jitter_flicker_x4_ps (the worst grid point with every white
   part of the device sources x2, every flicker part x4; rows.jitter_rows scaled);
   power_vco_buf_mw (the VCO's and phase buffers' supply power at the worst point's VCO noise
   point: the only supply currents this bench's runs give; the pump, DTC, divider, PFD, bias
   cell, lanes and logic are not in it) and fom_vco_buf_db = 10 log10((jitter / 1 s)^2 (P / 1 mW))
   on that power (fom_db).
   Beside them the integer mode's figures (int_bandwidth_mhz_lowest, _highest,
   int_phase_margin_deg, int_jitter_ps; rows.integer_rows), which no row of the specification's
   judges.
4. With --mismatch (bench model's command in signoff/rudi.toml), the trim with mismatch (the
   project's own rows mm_trim_gain_error and mm_trim_spur, at every corner). It was a bench of
   its own, model_mismatch, which measured every block again and ran every row above on the
   Plant with the trim, which no row read (some 40 of its 62 CPU-minutes a corner in the
   clean-clone CI run of commit 3edcc81); now the rows above take the file without the trim (p)
   and this part alone the file with it (p_trim, measure), both from the same runs. The bench
   runs benches/mismatch.py measure (8 fixed seeds and the nominal die of the pump, its bias cell
   and the PFD, schematic; its own runs in $SIGNOFF_DIR/mismatch, beside the block runs,
   MISMATCH_WORKERS dies at a time), applies the worst draws to the parameter file
   (model/rows.py with_mismatch: the pump's
   currents scaled by each code's ratios to the nominal die, the early threshold moved as the
   die's threshold moved against its lock point) and runs the trim cases with each
   (rows.trim_mismatch_rows, the six points and two start errors, each from the logic's direct
   start on the draw's pump currents and early threshold through ACQ and TRACK with the LMS trim
   and the calibration CAL, which steps the balance word on the up current that the trim
   measured in part 1 gives; a case whose trim_done comes with no CAL ended before it fails the
   part): the draw whose threshold
   lies furthest from the plant's own lock point, and the die with the largest up/down mismatch
   at the lock vctrl if it is another. Printed: each seed's figures and each draw's result as
   notes, with each case's stays in CAL, the word CAL ended on, the plant's early minus lock
   after it, its gain error and spur, and the linear loop's bandwidths and phase margin with the
   draw's currents at each word CAL ended on (rows.loop_rows); per draw trim_mismatch_sS_bal_min,
   _bal_max, _early_minus_lock_ps (the largest |early - lock| after CAL over its cases),
   _gain_error_pct, _spur_dbc, _bandwidth_mhz_lowest, _highest and _phase_margin_deg;
   mismatch_worst_updn_pct, mismatch_worst_early_minus_lock_ps (transistors),
   mismatch_worst_plant_early_minus_lock_ps (the plant with the draw), trim_mismatch_gain_error_pct,
   trim_mismatch_spur_dbc and their seeds (rows.worst_over_draws; the rows mm_trim_gain_error and
   mm_trim_spur read them), mismatch_ngspice_cpu_minutes and mismatch_python_cpu_minutes (what
   this part adds).
Exit status 1 when a measurement or a row can't be made; the rows that could be made are printed.
"""
import argparse
import concurrent.futures
import copy
import importlib
import json
import math
import os
import pathlib
import sys
import time
import traceback

ROOT = pathlib.Path(__file__).resolve().parents[1]
# this script's own folder first on the path would make `model` this file: the project root goes
# first, and the model package is imported before any bench module adds benches/ to the path
sys.path[:] = [str(ROOT)] + [x for x in sys.path if pathlib.Path(x or ".").resolve() !=
                             ROOT / "benches"]

from benches import spice  # noqa: E402
from model import linear, loop, noise, rows  # noqa: E402,F401

VCO_VCTRL_V = [0.25, 0.30, 0.35, 0.40, 0.45, 0.50]    # the curves' points: the loop's range
                                 # (benches/vco.py VLO..VHI); the model extrapolates beyond it
CP_VCTRL_V = [0.15 + 0.025 * k for k in range(17)]   # 0.15 .. 0.55 V (DC sweeps, cheap)
DTC_FCLK_HZ = 4.0e9              # the DTC's retiming clock while its codes are measured (the
                                 # dtc bench's first clock, dtc.FCLKS[0])
F_LOCK_HZ = 3.59375e9            # where the VCO's and the pump's noise are measured
SOURCE = "model, parameters from this corner's schematic block runs"

NEEDED = [("vco", "all_tuning_curves"), ("dtc", "all_code_delays"), ("blocks", "pump_currents"),
          ("blocks", "pfd_pulse"), ("blocks", "early_threshold"), ("blocks", "hold_level"),
          ("blocks", "first_edge"),
          ("noise_vco", "vco_noise"), ("noise_cp", "cp_noise"), ("noise_cp", "ref_noise"),
          ("noise_dtc", "dtc_noise")]
OPTIONAL = [("dtc", "bypass_delay"), ("mmd", "clk_to_div"), ("blocks", "hold_settle")]
HOLD_FROM_V = 0.15               # hold_settle's start: the time constant of the hold approach
# the mismatch dies searched at once (benches/mismatch.py early_measure: a die's two early runs go
# one after the other): one at a time, its 18 early runs were one chain that waited for a slot at
# every run and ended last, 2.3 minutes after the block runs at tt and 8.3 at ff_cold in the
# clean-clone CI run of commit 4c4b9bc (docs/notes/slot-order.md); three make it three chains of
# six. Each die's runs are its own whatever the count, so its figures do not move with it.
MISMATCH_WORKERS = 3
# The pump's balance trim (circuits/cp.sp bal0..bal5): its up current at every trim code, at the
# lock point's pump code and the lock level BAL_VCTRL_V (the middle of the loop's range, where
# bench blocks reads the trim's reach and bench mismatch the dies' balance), each one DC run of
# benches/blocks.py pump_currents (the function bench blocks' trim_reach uses), in this run.
# The ratio to the mid code's up current is one step a code (cp.bal_step) where the line through
# the end codes, 1 + step (bal - mid), misses none of BAL_COMPARE by more than BAL_LINEAR_TOL of
# a step; otherwise the parameter file carries the table of every code's ratio (cp.bal_ratio),
# which the Plant takes in place of the step (model/loop.py bal_gain).
BAL_VCTRL_V = 0.375
BAL_COMPARE = (0, 16, 32, 48, 63)
BAL_LINEAR_TOL = 0.5             # steps
BAL_DN_TOL = 1.0                 # steps: the trim acts on the up current alone (cp.sp); a dn
                                 # current moved further than this by it fails the bench, as the
                                 # model moves up alone


# Bench model's rows are judged with the pump's balance trim out of the Plant, as before the
# pump had one: with the trim measured and in the Plant the calibration (CAL) centres early on
# the plant's lock point, and at the fractions of few codes the sign-LMS's word then ends up to
# half a code of r G from the local slope's gain with the noise off, as the rows run (early sees
# the codes' discrete delays; docs/notes/cal-first-window.md): with the calibration from TRACK
# (rtl/rudi_seq.sv, rtl/rudi_bal.sv) 0.4963 / 0.6615 / 0.4372 % at tt / ss_hot / ff_cold with
# the trim in the Plant, against 0.2886 / 0.1488 / 0.4328 % without it (the worst cases 13 +
# 128/256, 12 + 128/256 and 15 + 128/256; model, on the parameter files of benches model and
# model_mismatch in the clean-clone CI run of commit e9f0912, a study script; with the
# calibration before, 0.6223 % at ss_hot with the trim, commit 1632ee2). signoff/pending
# gain_error_with_trim. The trim with mismatch (--mismatch, part 4) measures the trim and takes it.
TRIM_NOTE = ("cp: the pump's balance trim is not in the Plant of bench model's rows, and bal "
             "moves nothing there (the bench's trim with mismatch measures it at every code and "
             "takes it; signoff/pending gain_error_with_trim)")


def functions():
    """The block functions, or SystemExit naming every one that is not available."""
    got, missing = {}, []
    for mod, name in NEEDED + OPTIONAL:
        try:
            m = importlib.import_module("benches." + mod)
            fn = getattr(m, name)
        except (ImportError, AttributeError) as e:
            if (mod, name) in NEEDED:
                missing.append("benches/%s.py %s (%s)" % (mod, name, e.__class__.__name__))
            continue
        got[name] = fn
    if missing:
        raise SystemExit("error: not available: " + "; ".join(missing))
    return got


def measure(c, fn, net, folder, pool, log, trim=False):
    """Every block figure the parameter file holds (schematic, this corner, this run), as the
    pair (p, p_trim). p is the parameter file of the rows: it has no cp.bal_*, and bal moves
    nothing in its Plant (TRIM_NOTE). trim: also the pump's balance trim at every code (--mismatch),
    and p_trim is p with the trim's cp.bal_* and its note, which the trim with mismatch takes;
    without it p_trim is None. Both come from the same runs: p is what the runs give without the
    trim's, word for word."""
    t0 = time.time()
    # the PFD's decks start after the bias cell is up, at the first edge bench blocks takes
    # (blocks.first_edge: from the bias cell's start measured here, one run for both)
    t_first = fn["first_edge"](c, net, folder)[0]
    fut = {
        "vco": pool.submit(fn["all_tuning_curves"], c, net, folder, VCO_VCTRL_V),
        "dtc": pool.submit(fn["all_code_delays"], c, net, folder, DTC_FCLK_HZ),
        "pfd": pool.submit(fn["pfd_pulse"], c, net, folder, t_first),
        "early": pool.submit(fn["early_threshold"], c, net, folder, t_first),
        "hold": pool.submit(fn["hold_level"], c, net, folder),
        "ref": pool.submit(fn["ref_noise"], c, net, folder),
        "dtcn": pool.submit(fn["dtc_noise"], c, net, folder),
    }
    cp = [pool.submit(fn["pump_currents"], c, net, folder, k, CP_VCTRL_V) for k in range(4)]
    # the pump's balance trim, one DC run a code in a thread of its own (its runs wait for the
    # run's ngspice slots like every other)
    nbits = bal_bits(pathlib.Path(net).read_text())
    trim_code = rows.icp_for(int(F_LOCK_HZ // c["fref"]))
    trim_pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    trim = (trim_pool.submit(pump_trim, c, fn, net, folder, trim_code, nbits)
            if nbits and trim else None)
    trim_pool.shutdown(wait=False)
    if "bypass_delay" in fn:
        fut["bypass"] = pool.submit(fn["bypass_delay"], c, net, folder)
    if "clk_to_div" in fn:
        fut["mmd"] = pool.submit(fn["clk_to_div"], c, net, folder)
    if "hold_settle" in fn:
        fut["hold_settle"] = pool.submit(fn["hold_settle"], c, net, folder, HOLD_FROM_V)
    f_vco = fut["vco"].result()
    log("vco tuning curves: 16 bands at %d levels, this bench's own runs in %s" % (
        len(VCO_VCTRL_V), folder))
    vco_mod = importlib.import_module("benches.vco")
    p_vco = {"vctrl_v": VCO_VCTRL_V, "f_hz": [[float(x) for x in row] for row in f_vco],
             "loop_vctrl_v": [float(vco_mod.VLO), float(vco_mod.VHI)]}
    # the noise runs need only the curves (and the pump's the PFD pulse): they start now, beside
    # the DTC's code runs (the longest of the block runs), not after them
    nz = noise_runs(c, fn, net, folder, pool, {"vco": p_vco}, fut["pfd"])
    d = fut["dtc"].result()
    d = [float(x) for x in d]
    log("dtc code delays: 256 codes at %.1f GHz, this bench's own runs in %s" % (
        DTC_FCLK_HZ / 1e9, folder))
    if len(d) != 256:
        raise spice.SimulationError("code_delays gave %d delays, not 256" % len(d))
    cps = [x.result() for x in cp]
    p = {
        "corner": c["name"], "generator": "benches/model.py", "source": "schematic",
        "vdd_v": c["vdd"], "temp_c": c["temp"], "fref_hz": c["fref"],
        "vco": p_vco,
        "cp": {"vctrl_v": CP_VCTRL_V, "i_up_a": [list(map(float, u)) for u, _ in cps],
               "i_dn_a": [list(map(float, dn)) for _, dn in cps]},
        "pfd": {"reset_pulse_s": float(fut["pfd"].result())},
        "lpf": lpf(c),
        "dtc": {"delay_s": d, "lsb_s": (d[255] - d[0]) / 255.0, "offset_s": d[0]},
        "early": {"threshold_s": float(fut["early"].result())},
        "hold": {"vctrl_v": float(fut["hold"].result())},
        "mmd": {},
        "noise": {"ref": fut["ref"].result(), "dtc": fut["dtcn"].result()},
    }
    notes = []
    trim_part = None
    if trim is not None:
        fit = bal_fit(trim.result(), nbits, loop.BAL_MID)
        trim_part = (fit["part"], bal_note(fit, trim_code, folder))
        log("pump balance trim: %d codes at %.3f V, this bench's own runs in %s" % (
            1 << nbits, BAL_VCTRL_V, folder))
    if nbits:
        notes.append(TRIM_NOTE)
    else:
        notes.append("cp: the netlist's pump has no balance trim (no bal ports): bal moves "
                     "nothing in the model")
    if "bypass" in fut:
        p["dtc"]["bypass_s"] = float(fut["bypass"].result())
    else:
        notes.append("dtc.bypass_s not measured (no dtc.bypass_delay): the model uses the code-0 "
                     "delay for dtc_en = 0")
    if "hold_settle" in fut:
        fin, t10 = fut["hold_settle"].result()
        if not (t10 > 0 and abs(HOLD_FROM_V - fin) > 0.02):
            raise spice.SimulationError("hold_settle: no approach to time (%g V, %g s)" % (
                fin, t10))
        # the last time 10 mV away, over ln(start error / 10 mV) time constants
        p["hold"]["tau_s"] = float(t10 / math.log(abs(HOLD_FROM_V - fin) / 0.01))
    else:
        notes.append("hold.tau_s not measured (no blocks.hold_settle): the model takes %.2f us"
                     % (loop.HOLD_TAU_S * 1e6))
    if "mmd" in fut:
        p["mmd"]["clk_to_div_s"] = float(fut["mmd"].result())
    else:
        notes.append("mmd.clk_to_div_s not measured (no mmd.clk_to_div): the model retimes div on "
                     "the next VCO edge")
    p["noise"].update(nz["noise"]())
    p["noise_point"] = nz["point"]
    if notes:
        p["notes"] = notes
    p_trim = None
    if trim_part is not None:
        # the same file with the trim in the Plant: its cp.bal_* and, in TRIM_NOTE's place, the
        # trim's own note
        p_trim = copy.deepcopy(p)
        p_trim["cp"].update(trim_part[0])
        p_trim["notes"] = [trim_part[1] if x == TRIM_NOTE else x for x in notes]
    log("block runs: %.1f minutes (wall)" % ((time.time() - t0) / 60))
    return p, p_trim


def bal_bits(netlist_text):
    """The balance trim's bit count of the netlist's cp cell: its ports named bal0, bal1, ...
    (0: a pump without the trim). Raises SimulationError when the netlist holds no cp cell or
    its trim ports are not bal0..balK-1."""
    import re
    m = re.search(r"^\.subckt\s+cp\s+([^\n]*)", netlist_text, re.M | re.I)
    if not m:
        raise spice.SimulationError("no cp cell in the netlist")
    ports = [x.lower() for x in m.group(1).split() if "=" not in x]
    bits = sorted(int(x[3:]) for x in ports if re.fullmatch(r"bal\d+", x))
    if bits != list(range(len(bits))):
        raise spice.SimulationError("cp cell: trim ports %s are not bal0..balK-1" % bits)
    return len(bits)


def pump_trim(c, fn, net, folder, code, bits):
    """{bal: (i_up, i_dn)} of pump code CODE at BAL_VCTRL_V at every trim code (2^BITS DC runs
    of blocks.pump_currents, named cp_bal_cCODE_bBB, in FOLDER: this run's own). The runs are
    put in the slot queue at once (a thread each): one after the other, each would wait for a
    slot behind the block runs (docs/notes/slot-order.md), 64 waits."""
    n = 1 << bits
    with concurrent.futures.ThreadPoolExecutor(max_workers=n) as tp:
        fut = {bal: tp.submit(fn["pump_currents"], c, net, folder, code, [BAL_VCTRL_V], bal,
                              name="cp_bal_c%d_b%02d" % (code, bal)) for bal in range(n)}
        out = {}
        for bal, fu in fut.items():
            iu, idn = fu.result()
            out[bal] = (float(iu[0]), float(idn[0]))
    return out


def bal_fit(cur, bits, mid):
    """The balance trim's figures from CUR, {bal: (i_up, i_dn)} at every code 0..2^BITS-1 (A):
      ratio      i_up(bal) / i_up(mid), every code
      bal_step   the mean step a code between the end codes, (ratio[top] - ratio[0]) / top
      compare    {code: (ratio, the line 1 + bal_step (code - mid), their difference in steps)}
                 at BAL_COMPARE
      linear     every compared code within BAL_LINEAR_TOL steps of the line
      dn_move    the largest |i_dn(bal) / i_dn(mid) - 1| (the trim acts on up alone)
    and the parameter file's part: bal_bits, bal_mid, bal_step, and bal_ratio (every code's
    ratio) unless linear. Raises ValueError on a missing code, a current that is not positive and
    finite, a trim that gives less up current at the top code than at code 0 (reversed: the
    calibration would run away) or one that moves the dn current by more than BAL_DN_TOL
    steps."""
    top = (1 << int(bits)) - 1
    mid = int(mid)
    missing = [b for b in range(top + 1) if b not in cur]
    if missing:
        raise ValueError("bal_fit: no currents at code(s) %s" % missing)
    for b in range(top + 1):
        for x in cur[b]:
            if not (isinstance(x, (int, float)) and math.isfinite(x) and x > 0):
                raise ValueError("bal_fit: code %d: current %r is not positive and finite" % (
                    b, x))
    iu0, idn0 = cur[mid]
    ratio = [cur[b][0] / iu0 for b in range(top + 1)]
    step = (ratio[top] - ratio[0]) / top
    if not step > 0:
        raise ValueError("bal_fit: up current %.4g at code 0 and %.4g at code %d: the trim "
                         "is reversed or does nothing" % (ratio[0], ratio[top], top))
    dn_move = max(abs(cur[b][1] / idn0 - 1) for b in range(top + 1))
    if dn_move > BAL_DN_TOL * step:
        raise ValueError("bal_fit: the trim moves the dn current by %.3f %% (a step is %.3f %%): "
                         "the model moves the up current alone" % (dn_move * 100, step * 100))
    compare = {}
    for b in BAL_COMPARE:
        line = 1 + step * (b - mid)
        compare[b] = (ratio[b], line, (ratio[b] - line) / step)
    linear = all(abs(v[2]) <= BAL_LINEAR_TOL for v in compare.values())
    part = {"bal_bits": int(bits), "bal_mid": mid, "bal_step": step}
    if not linear:
        part["bal_ratio"] = ratio
    return {"ratio": ratio, "bal_step": step, "compare": compare, "linear": linear,
            "dn_move": dn_move, "part": part}


def bal_note(fit, code, folder):
    """The parameter file's note of the trim's figures (fit: bal_fit's result)."""
    cmp = ", ".join("%d: %.5f (line %.5f, %+.2f steps)" % (b, r, ln, d)
                    for b, (r, ln, d) in sorted(fit["compare"].items()))
    how = ("one step a code (cp.bal_step): every compared code within %.1f steps of the line "
           "1 + bal_step (bal - bal_mid)" % BAL_LINEAR_TOL) if fit["linear"] else (
        "the table of every code's ratio (cp.bal_ratio), which the Plant takes in place of the "
        "step: a compared code lies more than %.1f steps off the line 1 + bal_step (bal - "
        "bal_mid); cp.bal_step is the mean step a code between the end codes" % BAL_LINEAR_TOL)
    r, mid = fit["ratio"], fit["part"]["bal_mid"]
    top = len(r) - 1
    return ("cp.bal_step %.5f (%.3f %% a code), cp.bal_mid %d: the pump's balance trim measured in "
            "this run, schematic: benches/blocks.py pump_currents at pump code %d, vctrl %.3f V, "
            "every trim code (runs cp_bal_c%d_bBB in %s); up current over the mid code's at %s; "
            "mean step a code below the mid code %.3f %%, above it %.3f %%, at %d -> %d %.3f %%; "
            "dn current moved at most %.4f %% by the trim; the model takes %s" % (
                fit["bal_step"], fit["bal_step"] * 100, mid, code, BAL_VCTRL_V, code, folder,
                cmp, (1 - r[0]) / mid * 100, (r[top] - 1) / (top - mid) * 100, mid - 1, mid,
                (1 - r[mid - 1]) * 100, fit["dn_move"] * 100, how))


def noise_runs(c, fn, net, folder, pool, pv, pfd_future):
    """Submit the VCO's and the pump's noise runs to POOL once the tuning curves are known (PV,
    a dict with the parameter file's "vco" part): the lock point is the band that gives
    F_LOCK_HZ nearest mid range, the VCO's noise is measured there and at the ends of the
    loop's vctrl range in that band (vco_noise_points), the pump's at the lock point with the
    PFD pulse of PFD_FUTURE. Returns {"point": noise_point, "noise": a function that waits for
    the runs and gives {"vco", "vco_points", "cp"}}."""
    lo, hi = rows.loop_vctrl(pv)
    bands = rows.serving_bands(pv, F_LOCK_HZ)
    if not bands:
        raise spice.SimulationError("no band gives %.5f GHz within %.2f..%.2f V" % (
            F_LOCK_HZ / 1e9, lo, hi))
    band = min(bands, key=lambda b: abs(linear.vctrl_for(pv, b, F_LOCK_HZ) - 0.5 * (lo + hi)))
    vlock = linear.vctrl_for(pv, band, F_LOCK_HZ)
    icp = rows.icp_for(int(F_LOCK_HZ // c["fref"]))
    # each vco_noise call one ngspice run at a time (op_workers=1) in this pool
    nvs = {v: (pool.submit(fn["vco_noise"], c, net, folder, band, v, det, op_workers=1), det)
           for v, det in ((v, {}) for v in vco_noise_points(lo, hi, vlock))}
    nc = pool.submit(fn["cp_noise"], c, net, folder, icp, vlock, float(pfd_future.result()))

    def results():
        pts = []
        for v, (fu, det) in sorted(nvs.items()):
            r = dict(fu.result())
            r.update({"band": band, "vctrl_v": v, "p_vco_w": float(det["p_vco_w"]),
                      "p_buf_w": float(det["p_buf_w"]),
                      "s_phi_flicker_bias": float(det["s_flicker_bias"]),
                      "flicker_by_class": {k: float(fl) for k, (_, fl) in det["by_class"].items()}})
            pts.append(r)
        mid = nvs[vlock][0].result()
        return {"vco": {k: mid[k] for k in ("f_osc_hz", "s_phi_white", "s_phi_flicker")},
                "vco_points": pts, "cp": nc.result()}
    return {"point": {"band": band, "vctrl_v": vlock, "icp": icp, "f_hz": F_LOCK_HZ},
            "noise": results}


def vco_noise_points(lo, hi, vlock):
    """The control voltages at which the bench measures the VCO's noise in the lock band: the
    lock point (F_LOCK_HZ nearest mid range) and the two ends of the loop's vctrl range (the
    rows' worst jitter points sit at the ends), sorted; an end within 10 mV of the lock point is
    not measured twice. Raises ValueError unless lo < hi and vlock within them."""
    lo, hi, vlock = float(lo), float(hi), float(vlock)
    if not (lo < hi and lo <= vlock <= hi):
        raise ValueError("vco_noise_points: %r not within %r .. %r" % (vlock, lo, hi))
    return sorted({round(v, 4) for v in (lo, hi) if abs(v - vlock) > 0.01} | {vlock})


def lpf(c):
    """R1, C1, C2 of the lpf cell in $SIGNOFF_NETLIST with the corner's rscale and cscale (read
    from its element lines, 'r1 a b {value*rscale}', so that the model follows the circuit)."""
    import re
    text = pathlib.Path(c["netlist"]).read_text()
    m = re.search(r"^\.subckt\s+lpf\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise spice.SimulationError("no lpf cell in the netlist")
    vals = {}
    for ln in m.group(0).splitlines():
        f = ln.split()
        if len(f) >= 4 and f[0].lower() in ("r1", "c1", "c2"):
            mm = re.fullmatch(r"\{([0-9.e+-]+[a-z]*)\*(rscale|cscale)\}", f[3].lower())
            if not mm:
                raise spice.SimulationError("lpf: can't read %r" % ln)
            vals[f[0].lower()] = spice_number(mm.group(1)) * c[mm.group(2)]
    if set(vals) != {"r1", "c1", "c2"}:
        raise spice.SimulationError("lpf: r1, c1, c2 not all found (found %s)" % sorted(vals))
    return {"r1_ohm": vals["r1"], "c1_f": vals["c1"], "c2_f": vals["c2"]}


# The parts of the bench's ngspice CPU, by run name (spice.run writes NAME.sp and NAME.log, and
# the log ends with the run's CPU): the first pattern that matches a name takes it.
CPU_PARTS = [
    ("vco curves", r"vco_b\d+"),
    ("vco noise", r"nz_.*"),
    ("dtc bypass", r"dtc_.*bypass"),
    ("dtc codes", r"dtc_.*"),
    ("dtc noise", r"noise_dtc.*"),
    ("pump currents", r"cp_dc_.*"),
    ("pump trim", r"cp_bal_.*"),
    ("pump noise", r"cp_noise_.*"),
    ("ref noise", r"ref_rx_.*"),
    ("pfd pulse", r"pfd_cp_.*"),
    ("early threshold", r"pfd_early_.*"),
    ("hold", r"cp_hold_.*"),
]


def cpu_by_part(folder):
    """{part: (ngspice CPU seconds, runs)} of every spice.run in FOLDER (a NAME.log beside its
    NAME.sp), parts as CPU_PARTS names them and "other" for the rest. A run's log without its
    CPU line raises SimulationError (spice.cpu_seconds)."""
    import re
    out = {name: [0.0, 0] for name, _ in CPU_PARTS}
    out["other"] = [0.0, 0]
    for lg in sorted(pathlib.Path(folder).glob("*.log")):
        if not lg.with_suffix(".sp").exists():
            continue                      # not a spice.run log (signoff's command.log)
        sec = spice.cpu_seconds(lg.read_text(errors="replace"))
        part = next((name for name, pat in CPU_PARTS if re.fullmatch(pat, lg.stem)), "other")
        out[part][0] += sec
        out[part][1] += 1
    return {k: (v[0], v[1]) for k, v in out.items() if v[1]}


def spice_number(s):
    s = s.strip().lower()
    for suf, mul in (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
                     ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12)):
        if s.endswith(suf):
            return float(s[: -len(suf)]) * mul
    return float(s)


def fom_db(jitter_ps, power_w):
    """The figure of merit 10 log10((jitter / 1 s)^2 (P / 1 mW)) in dB. Raises ValueError on a
    jitter or power that is not positive and finite."""
    for name, v in (("jitter_ps", jitter_ps), ("power_w", power_w)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError("fom_db: %s must be positive and finite, not %r" % (name, v))
    return 10 * math.log10((jitter_ps * 1e-12) ** 2 * (power_w / 1e-3))


def cp_fit_band():
    """The pump noise fit's band (benches/noise_cp.py CP_FIT_BAND)."""
    return importlib.import_module("benches.noise_cp").CP_FIT_BAND


def jitter_notes(p, r):
    """The jitter row's lines (rows.jitter_rows' result R on parameter file P): the worst point
    and its sources, the VCO noise points and how many grid points took each, the row, its
    sensitivity to the device noise's white and flicker parts, and the power and figure of merit
    where the file has the VCO points' supply power."""
    out = []
    w = r["worst"]
    vp = w["vco_point"]
    out.append("note: %s; worst of %d points: band %d at %.3f GHz (vctrl %.3f V), VCO noise of the "
               "point at band %s, %s V; by source (ps rms): %s" % (
                   noise.LABEL, r["points"], w["band"], w["f_out_hz"] / 1e9,
                   w["design"]["vctrl_v"], vp.get("band", "?"),
                   "%.3f" % vp["vctrl_v"] if "vctrl_v" in vp else "?",
                   ", ".join("%s %.3f" % kv for kv in w["by_source_ps"].items())))
    out.append("note: the pump's share at the worst point by its terms (ps rms): %s%s" % (
        ", ".join("%s %.4f" % kv for kv in w["cp_terms_ps"].items()),
        "" if "s_i_peak_a2_hz" in p["noise"]["cp"] else
        " (the parameter file has no balance-loop peak term)"))
    pts = p["noise"].get("vco_points") or [dict(p["noise"]["vco"])]
    used = r["vco_points_used"]
    desc = []
    for q in pts:
        n = used.get((q.get("band"), q.get("vctrl_v"), q["f_osc_hz"]), 0)
        s1 = q["s_phi_white"] / 1e12 + q["s_phi_flicker"] / 1e18
        extra = ""
        if "s_phi_flicker_bias" in q and q["s_phi_flicker"] > 0:
            extra = ", flicker through the bias path (rib/cibf into mfm) %.0f %%" % (
                100 * q["s_phi_flicker_bias"] / q["s_phi_flicker"])
        if "p_vco_w" in q:
            extra += ", VCO %.3f mW, phase buffers %.3f mW" % (q["p_vco_w"] * 1e3,
                                                               q["p_buf_w"] * 1e3)
        desc.append("band %s at %s V: %.5f GHz, s_phi_white %.4g, s_phi_flicker %.4g, "
                    "%.2f dBc/Hz at 1 MHz%s; taken by %d grid points" % (
                        q.get("band", "?"), "%.3f" % q["vctrl_v"] if "vctrl_v" in q else "?",
                        q["f_osc_hz"] / 1e9, q["s_phi_white"], q["s_phi_flicker"],
                        10 * math.log10(s1 / 2), extra, n))
    out.append("note: VCO noise points (schematic ISF and .noise, benches/noise_vco.py; each "
               "output frequency takes the point nearest its vctrl, scaled by (f_out / f_osc)^2): "
               + "; ".join(desc))
    out.append("jitter_ps = %.4f" % r["jitter_ps"])
    sc = r["scaled"]
    out.append("note: the estimate's sensitivity to BSIM-CMG's default noise parameters (model; "
               "the worst grid point of each; R1's thermal noise unscaled): every white part of "
               "the device sources x2: %.4f ps (%s); every flicker part x4: %.4f ps (%s)" % (
                   sc[(2.0, 1.0)], r["scaled_where"][(2.0, 1.0)], sc[(1.0, 4.0)],
                   r["scaled_where"][(1.0, 4.0)]))
    out.append("jitter_white_x2_ps = %.4f" % sc[(2.0, 1.0)])
    out.append("jitter_flicker_x4_ps = %.4f" % sc[(1.0, 4.0)])
    if "p_vco_w" in vp:
        pw = vp["p_vco_w"] + vp["p_buf_w"]
        out.append("note: power beside the jitter: the VCO and its phase buffers at the worst "
                   "point's VCO noise point (their supply currents in the noise run's steady "
                   "cycle, schematic); not in it: the bias cell, pump, DTC, divider, PFD, lanes "
                   "and logic (no run of this bench measures their supply), so the figure of "
                   "merit is that of the oscillator's share of the power, better than the "
                   "whole IP's")
        out.append("power_vco_buf_mw = %.4f" % (pw * 1e3))
        out.append("fom_vco_buf_db = %.2f" % fom_db(r["jitter_ps"], pw))
    else:
        out.append("note: no power beside the jitter: the parameter file's VCO noise point has no "
                   "supply power (a file written before the bench measured it)")
    return out


def _mismatch_measure(c, folder):
    from benches import mismatch
    t0 = time.thread_time()
    res = mismatch.measure(c, c["netlist"], folder, workers=MISMATCH_WORKERS)
    # this thread's and the early runs' worker threads' (mismatch.early_measure)
    res["python_cpu_s"] = time.thread_time() - t0 + res["early_python_cpu_s"]
    res["folder"] = str(folder)
    return res


def mismatch_rows(p, future):
    """The trim rows with the worst mismatch draws (model/rows.py trim_mismatch_rows) from this
    run's dies (benches/mismatch.py measure, schematic): the draw whose early threshold lies
    furthest from the plant's own lock point once applied, and the die with the largest up/down
    mismatch at the lock vctrl if it is another. Prints the draws and the worst gain error and
    spur over them."""
    from benches import mismatch
    res = future.result()
    t0 = time.thread_time()
    seeds = [t for t in res["dies"] if t != "nom"]
    draws = {t: mismatch.draw_for(res, t) for t in seeds}
    plant = {t: rows.with_mismatch(p, d)["mismatch_draw"]["plant_early_minus_lock_s"]
             for t, d in draws.items()}
    w_early = mismatch.worst_of(plant)[0]
    w_updn = mismatch.worst_of({t: res["dies"][t]["updn_pct"] for t in seeds})[0]
    print("note: mismatch dies (schematic, benches/mismatch.py in %s; %d seeds, delvtrand sigma "
          "%.1f mV / sqrt(fins) on %d devices of cp, bias and pfd; vctrl %.3f V, code %d): %s" % (
              res["folder"], len(seeds), res["sigma"]["per_fin_v"] * 1e3,
              res["sigma"]["devices"], res["lock_vctrl_v"], res["early_code"], "; ".join(
                  "seed %d: up %.2f dn %.2f uA (%+.2f %%), early %+.2f ps, lock %+.2f ps (fb - ref), "
                  "early - lock %+.2f ps, in the plant %+.2f ps" % (
                      res["dies"][t]["seed"], res["dies"][t]["i_up_lock_a"] * 1e6,
                      res["dies"][t]["i_dn_lock_a"] * 1e6, res["dies"][t]["updn_pct"],
                      res["dies"][t]["threshold_s"] * 1e12, -res["dies"][t]["lock_s"] * 1e12,
                      res["dies"][t]["early_minus_lock_s"] * 1e12, plant[t] * 1e12)
                  for t in seeds)))
    print("mismatch_worst_updn_pct = %.4f" % abs(res["dies"][w_updn]["updn_pct"]))
    print("mismatch_worst_updn_seed = %d" % res["dies"][w_updn]["seed"])
    print("mismatch_worst_early_minus_lock_ps = %.4f" % (abs(mismatch.worst_of(
        {t: res["dies"][t]["early_minus_lock_s"] for t in seeds})[1]) * 1e12))
    print("mismatch_worst_plant_early_minus_lock_ps = %.4f" % (abs(plant[w_early]) * 1e12))
    print("mismatch_worst_plant_seed = %d" % res["dies"][w_early]["seed"])
    done, bad = [], []
    for t in dict.fromkeys([w_early, w_updn]):
        r = rows.trim_mismatch_rows(p, draws[t])
        d = r["draw"]
        if r["errors"]:
            bad += r["errors"]
            print("error: trim with the draw of seed %d: %s" % (d["seed"], "; ".join(r["errors"])))
            continue
        for line in draw_notes(draws[t], r):
            print(line)
        done.append((d["seed"], r))
    if bad:
        raise RuntimeError("trim with mismatch: %d case(s) not run" % len(bad))
    w = rows.worst_over_draws(done)
    print("trim_mismatch_gain_error_pct = %.4f" % w["gain"][0])
    print("trim_mismatch_gain_error_seed = %d" % w["gain"][1])
    print("trim_mismatch_spur_dbc = %.3f" % w["spur"][0])
    print("trim_mismatch_spur_seed = %d" % w["spur"][1])
    print("mismatch_ngspice_cpu_minutes = %.3f" % (res["cpu_s"] / 60))
    print("mismatch_python_cpu_minutes = %.3f" % ((res["python_cpu_s"] + time.thread_time() - t0)
                                                 / 60))
    return True


def draw_notes(draw, r):
    """The note lines of one draw's trim run (rows.trim_mismatch_rows' result R on the draw
    DRAW): the draw, each case's calibration and trim, and the linear loop with the draw's
    currents at each word that CAL ended on (model)."""
    d = r["draw"]
    out = ["note: trim with the draw of seed %d (model; pump code %s ratios to the nominal die, "
           "early threshold %+.3f ps, moved %+.3f ps: the die's early - lock %+.3f ps against the "
           "nominal die's and the plant's lock %+.3f ps; each case from the direct start through "
           "ACQ, CAL (the balance word on the parameter file's measured trim) and TRACK): gain "
           "error %.4f %% (%d+%d/256 from %+.0f %%), spur %.3f dBc (%d+%d/256 from %+.0f %%)%s" % (
               d["seed"], ",".join(str(k) for k in draw["ratio"]), r["threshold_s"] * 1e12,
               d["threshold_move_s"] * 1e12, d["early_minus_lock_shift_s"] * 1e12,
               d["plant_lock_shift_s"] * 1e12, r["gain_error_pct"], r["gain_worst"][0],
               r["gain_worst"][1], r["gain_worst"][2] * 100, r["spur_dbc"], r["spur_worst"][0],
               r["spur_worst"][1], r["spur_worst"][2] * 100,
               ("; no trim_done: %s" % ", ".join(r["not_done"])) if r["not_done"] else "")]
    each = []
    for k, v in r["each"].items():
        cal, ge = v["gain"]["cal"], v["gain"]
        each.append("%d+%d/256 from %+.0f %%: CAL at edges %s, bal %d%s, early - lock %+.3f ps "
                    "(%+.3f at the mid code) at %.3f V, gain error %.4f %%, spur %.3f dBc" % (
                        k[0], k[1], k[2] * 100, ", ".join(
                            "%d..%s (bal %d)" % (a, "end" if b is None else b, w)
                            for a, b, w in cal["stays"]), cal["bal"],
                        " (cal_end)" if cal["cal_end"] else "", cal["early_minus_lock_s"] * 1e12,
                        cal["early_minus_lock_mid_s"] * 1e12, cal["vctrl_v"], ge["pct"],
                        v["spur"]["dbc"]))
    out.append("note: seed %d by case (model): %s" % (d["seed"], "; ".join(each)))
    for bal, lr in r["loop"].items():
        out.append("note: seed %d, linear loop with the draw's currents and the up current at bal "
                   "%d (model, %d points): bandwidth %.4f .. %.4f MHz, phase margin %.3f deg "
                   "(lowest bandwidth: %s; lowest margin: %s)" % (
                       d["seed"], bal, lr["points"], lr["bandwidth_mhz_lowest"],
                       lr["bandwidth_mhz_highest"], lr["phase_margin_deg"],
                       lr["where"]["bandwidth_lowest"], lr["where"]["phase_margin"]))
    bals = sorted({c["bal"] for c in r["cal"].values()})
    eml = [c["early_minus_lock_s"] * 1e12 for c in r["cal"].values()]
    seed = d["seed"]
    out += ["trim_mismatch_s%d_bal_min = %d" % (seed, bals[0]),
            "trim_mismatch_s%d_bal_max = %d" % (seed, bals[-1]),
            "trim_mismatch_s%d_early_minus_lock_ps = %.4f" % (seed, max(eml, key=abs)),
            "trim_mismatch_s%d_gain_error_pct = %.4f" % (seed, r["gain_error_pct"]),
            "trim_mismatch_s%d_spur_dbc = %.3f" % (seed, r["spur_dbc"]),
            "trim_mismatch_s%d_bandwidth_mhz_lowest = %.4f" % (seed, min(
                x["bandwidth_mhz_lowest"] for x in r["loop"].values())),
            "trim_mismatch_s%d_bandwidth_mhz_highest = %.4f" % (seed, max(
                x["bandwidth_mhz_highest"] for x in r["loop"].values())),
            "trim_mismatch_s%d_phase_margin_deg = %.3f" % (seed, min(
                x["phase_margin_deg"] for x in r["loop"].values()))]
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--write-params", action="store_true",
                    help="also write model/params/CORNER.json in the project")
    ap.add_argument("--params", help="skip the block runs and use this parameter file (studies; "
                                     "never a sign-off figure)")
    ap.add_argument("--mismatch", action="store_true",
                    help="also the trim with the worst mismatch draws (part 4; bench "
                         "model_mismatch)")
    args = ap.parse_args()
    if args.mismatch and args.params:
        # the mismatch dies are measured on this corner's netlist: a parameter file has none
        ap.error("--mismatch needs the block runs: it can't run with --params")
    if args.params and os.environ.get("SIGNOFF_DIR"):
        # a study on a committed file is never a sign-off figure: under signoff the bench measures
        ap.error("--params is a study setting: refused under signoff (SIGNOFF_DIR is set)")
    t_start = time.time()
    cpu0 = time.process_time()
    mm_future = None
    p_trim = None
    if args.params:
        p = json.loads(pathlib.Path(args.params).read_text())
        c = {"name": p.get("corner", "?"), "dir": pathlib.Path(".")}
        print("source: parameter file %s (a study, not this corner's block runs)" % args.params)
    else:
        c = spice.corner()
        if args.write_params and c["wires"] != 1:
            # the committed parameter files are the corner's own wire loads
            print("error: --write-params with RUDI_WIRES=%g: the project's parameter files "
                  "are written at the corner's wire loads only" % c["wires"])
            return 1
        fn = functions()
        folder = c["dir"]
        folder.mkdir(parents=True, exist_ok=True)
        # with --mismatch, the mismatch dies (benches/mismatch.py measure): this run's own, in
        # its own folder, beside the block runs
        if args.mismatch:
            mm_pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
            mm_future = mm_pool.submit(_mismatch_measure, c, folder / "mismatch")
        try:
            with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
                p, p_trim = measure(c, fn, c["netlist"], folder, pool, print,
                                    trim=args.mismatch)
            loop.check_params(p)
            if args.mismatch:
                if p_trim is None:
                    raise spice.SimulationError("--mismatch: the netlist's pump has no balance "
                                                "trim to measure (no bal ports)")
                loop.check_params(p_trim)
        except Exception as e:                        # noqa: BLE001 -- any block's failure
            traceback.print_exc(file=sys.stdout)
            print("error: block measurement failed: %s: %s" % (e.__class__.__name__, e))
            return 1
        q = p["noise"]["cp"]
        print("note: pump noise at the lock point (schematic .noise, benches/noise_cp.py; code %d "
              "at %.3f V, one-sided, while on): white %.4g A^2/Hz, flicker %.4g A^2, balance-loop "
              "peak %.4g A^2/Hz at %.4g MHz, Q %.3f; fitted within %.1f %% over %.0f kHz..%.0f "
              "MHz; on-fraction %.4f" % (
                  p["noise_point"]["icp"], p["noise_point"]["vctrl_v"], q["s_i_white_a2_hz"],
                  q["s_i_flicker_a2"], q["s_i_peak_a2_hz"], q["f_peak_hz"] / 1e6, q["q_peak"],
                  q["fit_err"] * 100, cp_fit_band()[0] / 1e3, cp_fit_band()[1] / 1e6,
                  q["on_fraction"]))
        parts = cpu_by_part(folder)
        print("note: ngspice CPU of this bench's runs by part (minutes, runs): %s" % ", ".join(
            "%s %.2f (%d)" % (k, sec / 60, n) for k, (sec, n) in parts.items()))
        print("ngspice_cpu_minutes_dtc_codes = %.2f" % (parts.get("dtc codes", (0.0, 0))[0] / 60))
        print("ngspice_cpu_minutes_blocks = %.2f" % (sum(
            v for k, (v, _) in parts.items() if k != "dtc codes") / 60))
        out = folder / "model" / "params" / ("%s.json" % c["name"])
        out.parent.mkdir(parents=True, exist_ok=True)
        text = json.dumps(p, indent=1) + "\n"
        out.write_text(text)
        print("parameter file: %s" % out)
        if args.write_params:
            dst = ROOT / "model" / "params" / ("%s.json" % c["name"])
            dst.parent.mkdir(parents=True, exist_ok=True)
            dst.write_text(text)
            print("parameter file written to model/params/%s.json" % c["name"])
        if p_trim is not None:
            # the trim with mismatch's file: the rows' file with the pump's balance trim
            out_trim = out.parent / ("%s_trim.json" % c["name"])
            out_trim.write_text(json.dumps(p_trim, indent=1) + "\n")
            print("parameter file with the pump's balance trim (the trim with mismatch's): %s"
                  % out_trim)
        print("source: %s" % SOURCE)
    sys.stdout.flush()
    loop.check_params(p)
    failed = []

    def group(name, fn):
        try:
            return fn(p)
        except Exception as e:                        # noqa: BLE001 -- reported, bench fails
            failed.append(name)
            print("error: %s: %s" % (name, e))
            traceback.print_exc(file=sys.stdout)
            return None

    r = group("loop rows", rows.loop_rows)
    if r:
        print("note: loop rows over %d band/frequency points (3.0 to 4.0 GHz every 10 MHz, every "
              "band within %.2f..%.2f V); lowest bandwidth: %s; highest: %s; lowest margin: %s" % (
                  r["points"], *rows.loop_vctrl(p), r["where"]["bandwidth_lowest"],
                  r["where"]["bandwidth_highest"], r["where"]["phase_margin"]))
        print("bandwidth_mhz = %.4f" % r["bandwidth_mhz_lowest"])
        print("bandwidth_mhz = %.4f" % r["bandwidth_mhz_highest"])
        print("phase_margin_deg = %.3f" % r["phase_margin_deg"])
    sys.stdout.flush()
    r = group("pump-code table", lambda q: rows.icp_table(q, grid=rows.F_GRID_HZ[::2]))
    if r:
        print("note: a pump code for each integer part whose bandwidths sit best in 2..6 MHz "
              "(a design aid for the logic's ICP_BY_NINT; no row rests on it): %s" % ", ".join(
                  "N %d: code %d (%.2f..%.2f MHz)" % (n, v[0], v[1] / 1e6, v[2] / 1e6)
                  for n, v in r.items()))
    sys.stdout.flush()
    r = group("jitter", rows.jitter_rows)
    if r:
        for line in jitter_notes(p, r):
            print(line)
    sys.stdout.flush()
    r = group("integer mode", rows.integer_rows)
    if r:
        w = r["worst_jitter"]
        print("note: integer mode (DTC off, N = %s; no row of the specification's): lowest "
              "bandwidth: %s; highest: %s; lowest margin: %s; worst jitter: %s; %s; by source (ps "
              "rms): %s" % (
                  ", ".join(str(n) for n in r["nints"]), r["where"]["bandwidth_lowest"],
                  r["where"]["bandwidth_highest"], r["where"]["phase_margin"],
                  r["where"]["jitter"], noise.LABEL,
                  ", ".join("%s %.3f" % kv for kv in w["by_source_ps"].items())))
        print("int_bandwidth_mhz_lowest = %.4f" % r["int_bandwidth_mhz_lowest"])
        print("int_bandwidth_mhz_highest = %.4f" % r["int_bandwidth_mhz_highest"])
        print("int_phase_margin_deg = %.3f" % r["int_phase_margin_deg"])
        print("int_jitter_ps = %.4f" % r["int_jitter_ps"])
    sys.stdout.flush()
    r = group("cold start", rows.cold_start_rows)
    if r:
        print("note: cold start (model, noise off; RATE, GAIN and CTRL written as "
              "docs/sequence.md's cold start, the GAIN word one VCO period in this corner's LSB "
              "%s off) at %d targets, %s and the grid of rows.grid_targets (every integer N of "
              "12 to 16, x + 1/256, x + 255/256 and x + 1/2, %d fractions drawn with seed %d); "
              "worst %.3f us at %.6f GHz from %+.0f %%; by target and start error (us): %s" % (
                  " and ".join("%+.0f %%" % (e * 100) for e in rows.GAIN_START_ERRORS),
                  len(r["each"]) // len(rows.GAIN_START_ERRORS),
                  "/".join("%.1f" % (f / 1e9) for f in rows.COLD_TARGETS_HZ) + " GHz",
                  rows.GRID_DRAWN, rows.GRID_SEED, r["cold_start_us"],
                  r["worst_target_hz"] / 1e9, r["worst_start_error"] * 100, ", ".join(
                      "%.6f GHz %+.0f %% %.3f (band %d)" % (f / 1e9, e * 100, v["us"], v["band"])
                      for (f, e), v in r["each"].items())))
        print("cold_start_us = %.4f" % r["cold_start_us"])
    sys.stdout.flush()
    r = group("relock", rows.relock_rows)
    if r:
        w = r["worst_pair_hz"]
        print("note: relock by rate change (model, noise off; after a cold start from each "
              "GAIN start error, RATE written alone: the logic rescales the word) over %d "
              "changes (rows.relock_pairs: %d fixed, then one to every grid target from the "
              "far end of the range); worst %.3f us, %.6f -> %.6f GHz from %+.0f %%; each (us): "
              "%s" % (
                  len(r["each"]) // len(rows.GAIN_START_ERRORS), len(rows.RELOCK_PAIRS_HZ),
                  r["relock_us"], w[0] / 1e9, w[1] / 1e9, r["worst_start_error"] * 100,
                  ", ".join("%.4f->%.6f GHz %+.0f %% %.3f (band %d->%d)" % (
                      a / 1e9, b / 1e9, e * 100, v["us"], v["band_from"], v["band_to"])
                      for (a, b, e), v in r["each"].items())))
        print("relock_us = %.4f" % r["relock_us"])
    sys.stdout.flush()
    r = group("trim", rows.trim_rows)
    if r is not None:
        for line in rows.trim_notes(r, p["fref_hz"]):
            print(line)
        if r["errors"]:
            failed.append("trim")
            print("error: trim: %s" % "; ".join(r["errors"]))
        else:
            if r["not_done"]:
                print("note: the logic raised no trim_done in %d of %d trim cases; their figures "
                      "are what the trim left after %d reference cycles: %s" % (
                          len(r["not_done"]), len(r["each"]), rows.TRIM_MAX_CYCLES,
                          "; ".join(r["not_done"])))
            print("trim_not_done_cases = %d" % len(r["not_done"]))
            if r["screen"]:
                print("screen_spur_dbc = %.3f" % rows.screen_rank(r["screen"], rows.by_spur)[0][
                    "spur_dbc"])
            print("trim_cpu_s = %.1f" % (r["cpu_s"]["screen"] + r["cpu_s"]["runs"]))
            print("spur_dbc = %.3f" % r["spur_dbc"])
            print("gain_error_pct = %.4f" % r["gain_error_pct"])
            print("gain_error_endpoint_pct = %.4f" % r["gain_error_endpoint_pct"])
    sys.stdout.flush()
    r = group("trim over the grid", rows.grid_trim_rows)
    if r is not None:
        for line in rows.trim_notes(r, p["fref_hz"]):
            print(line.replace("note: ", "note: grid: ", 1))
        if r["errors"]:
            failed.append("trim over the grid")
            print("error: trim over the grid: %s" % "; ".join(r["errors"]))
        else:
            print("note: grid trim rows (the project's own, beside the specification's on the "
                  "screen's points): %d fractional targets of rows.grid_targets from each GAIN "
                  "start error; worst gain error %.4f %% at %d+%d/256 from %+.0f %%, worst spur "
                  "%.3f dBc at %d+%d/256 from %+.0f %%; %d without trim_done in %d cycles%s" % (
                      len(r["points"]), r["gain_error_pct"], *r["gain_worst"][:2],
                      r["gain_worst"][2] * 100, r["spur_dbc"], *r["spur_worst"][:2],
                      r["spur_worst"][2] * 100, len(r["not_done"]), rows.TRIM_MAX_CYCLES,
                      (": " + "; ".join(r["not_done"])) if r["not_done"] else ""))
            print("grid_trim_not_done_cases = %d" % len(r["not_done"]))
            print("grid_trim_cpu_s = %.1f" % r["cpu_s"]["runs"])
            print("grid_spur_dbc = %.3f" % r["spur_dbc"])
            print("grid_gain_error_pct = %.4f" % r["gain_error_pct"])
    sys.stdout.flush()
    if mm_future is not None:
        # on the file with the pump's balance trim: every row above took the file without it
        group("trim with mismatch", lambda q: mismatch_rows(p_trim, mm_future))
    elif args.params:
        print("note: no mismatch rows (a study on a parameter file: no dies measured)")
    else:
        print("note: no mismatch rows: the trim with the worst mismatch draws runs with "
              "--mismatch (bench model's command), not run here")
    sys.stdout.flush()
    r = group("jitter cross-check", rows.jitter_cross_check)
    if r:
        print("note: time-domain cross-check of the jitter estimate at %s: %.3f ps from the "
              "model's seeded noise against %.3f ps from the PSDs, both over %.0f kHz..%.0f MHz" % (
                  r["where"], r["time_domain_ps"], r["estimate_ps"], r["band_hz"][0] / 1e3,
                  r["band_hz"][1] / 1e6))
        print("jitter_time_domain_ps = %.4f" % r["time_domain_ps"])
    import resource
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("python_cpu_minutes = %.2f" % ((time.process_time() - cpu0) / 60))
    print("ngspice_cpu_minutes = %.2f" % ((ru.ru_utime + ru.ru_stime) / 60))
    print("bench_minutes = %.2f" % ((time.time() - t_start) / 60))
    if failed:
        print("error: rows not made: %s" % ", ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as e:
        print("error: %s" % e)
        sys.exit(1)
