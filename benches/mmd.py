#!/usr/bin/env python3
"""Block check of the multi-modulus divider (circuits/mmd.sp), a signoff command bench.

It is a check of the block, not a row of the specification. For the corner in $SIGNOFF_HEADER it
runs, at each clock frequency (MMD_FREQS_GHZ; default 4.4 GHz, above the 4.0 GHz top of the range,
and 3.0 GHz, its bottom):

  A. a short start-up run with N = 12 from power-up (the supply ramps in 100 ps, every node starts
     at 0 V), START_CYCLES clock cycles at the timing step TIMING_STEP, only to find where the
     divider's edges fall (run B repeats this start, at the same step, and checks it: a plan made
     at another step can meet another power-up; the note at TIMING_STEP);
  B. a run from the same start, at the timing step TIMING_STEP, that holds N = 12 up to the
     first div edge after power-up (START_EDGE; a later one where run A's counts settle later:
     the cycles before it are the power-up's, checked for settling) and then goes through
     SEQUENCE, one output cycle each (every N of 12..17; its five changes of n make each of n0,
     n1 and n4 rise once and fall once). At the first frequency n changes
     0.3, 0.8 or 0.5 ns after a div rising edge, as the logic does it after the DTC's edge; at
     every other frequency in the middle of the output cycle;
and, at the first frequency only,
  C. start-up runs at N = 17 from each of IC_STATES (flop outputs set by .ic), IC_PERIODS clock
     cycles long at the counting step; each must end with IC_RIGHT_AFTER right counts in a row
     after it settles. A state that has not done so is run again for IC_PERIODS_LONG cycles and
     judged on that run.

The clock is a pulse source through a resistor into two kit inverters (about 10 ps edges); n4..n0 each
come from a PWL source through a resistor and one kit inverter; div is loaded by a 2-fin inverter
(the DTC's retiming-flop input). For every output cycle after the start-up the check counts the
clock's rising edges between consecutive rising edges of div and compares the count with N decoded
from n4..n0 just before the cycle's first edge (the value present at the divider's load point).
The timing figures come from runs B only (TIMING_STEP); runs A and C give counts only, run A at
TIMING_STEP and runs C at COUNT_STEP (a run C that stops with "timestep too small" is run again at
TIMING_STEP and judged on that run).

Figures (name = number): mmd_ratio_errors (cycles with a wrong count, 0 when right), mmd_cycles
(cycles checked), mmd_settle_cycles (output cycles before the divider divides correctly, worst
of the power-up starts (runs A and B) and of IC_STATES: start-up runs at N = 17 from set flop
states, at the first frequency), mmd_div_delay_min_ps / _max_ps (div rising edge after the clock's rising edge
before it), mmd_high_min_cycles (the shortest high time of div, in clock cycles), mmd_swing_min_pct
(the least swing of div as a share of vdd), mmd_clk_edge_ps (10-90 % rise time of the driven clock).
It exits non-zero when a simulation fails, an edge is missing, a start-up does not settle, a figure
can't be made, or a count is wrong (mmd_ratio_errors > 0; the figures are printed first).
It prints each ngspice run's time points, Newton iterations (ngspice's accounting, rusage)
and CPU seconds, and their sums, as comment lines.

Environment (set by signoff): SIGNOFF_HEADER (models, .temp, .params), SIGNOFF_NETLIST (the cell's
subcircuit, devices renamed N...), SIGNOFF_DIR (the run folder), SIGNOFF_VDD, SIGNOFF_CORNER;
RUDI_WIRES (the wire-load factor, set by the bench command from signoff/rudi.toml's [vars] wires:
the decks include a copy of the header with cwire multiplied by it, benches/spice.py).
Study switches: MMD_JOBS (ngspice runs at once, default 2; each is one thread), MMD_FREQS_GHZ
(clock frequencies, default "4.4,3.0"; e.g. "6.5" for a speed-margin run). Both are refused
whenever SIGNOFF_DIR is set (benches/study.py: no sign-off figure comes from a study setting),
and this bench always needs SIGNOFF_DIR, so a run of `signoff sim` or `signoff run` refuses them
too; a study with other frequencies or parallelism changes FREQS_GHZ or the jobs in a scratch
copy of the bench (the runs of docs/notes/mmd-bench-cpu.md with MMD_JOBS=1 and of circuits/mmd.sp
with MMD_FREQS_GHZ=6.5 were made before the refusal).
"""
import os
import pathlib
import sys
import concurrent.futures as cf

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from benches import spice  # noqa: E402  (every ngspice run goes through spice.run)
from benches import study  # noqa: E402

STUDY_SWITCHES = ("MMD_FREQS_GHZ", "MMD_JOBS")   # refused under signoff (benches/study.py)

FREQS_GHZ = tuple(float(x) for x in os.environ.get("MMD_FREQS_GHZ", "4.4,3.0").split(","))
# Time steps (trap, maximum step; the kit's models give the step control no error of their own,
# so the step is the maximum step all the way). Runs A and C give counts only; runs B give counts
# and every timing figure. Measured on run A's deck (N = 12, 4.4 GHz, 72 clock cycles) at ff_cold
# against 1.5 ps: div delay +0.41 ps at 2.5 ps, +0.47 ps at 3 ps, +1.16 ps at 5 ps, and at 6 ps
# the transient stopped with "timestep too small" (docs/notes/mmd-bench-cpu.md).
TIMING_STEP = 2.5e-12
# Run A plans run B from where its div edges fall, so both run at TIMING_STEP: at 2x wire loads and
# ff_cold, run A at 3.5 ps and run B at 2.5 ps powered up differently (after the first clock edge
# the Johnson counter's j4b settled to 0.67 V at 3.5 ps and 0.24 V at 2.5 ps): A had an extra div
# pulse at 0.34 ns, B ran 8 clock cycles behind the plan and ended before its last N = 13 cycle
# ('missing div edges: 5 of 6 cycles', the doubled-wire run of commit ef5ba91, docs/wire2.md).
# With run A at 2.5 ps: 0 errors and 12 cycles at ff_cold, tt and ss_hot at 2x, some 3 CPU-seconds
# more a corner (runs in copies of commit d6cb568); on this bench, 0 errors and 12 cycles at ff_cold
# 2x (`signoff sim signoff/rudi.toml -D wires=2 mmd --corner ff_cold` on commit f4a665b, 140.6
# ngspice CPU-s) and at every corner in the doubled-wire run of commit ebfa6a3.
COUNT_STEP = 3.5e-12                  # at 3.5 ps every count-only run (run A at both frequencies and
                                      # the eight start states, at tt, ss_hot and ff_cold: 30 runs)
                                      # gave the same counts as the 1.5 ps runs; at 4 ps three of
                                      # ten ff_cold runs stopped with "timestep too small" (node
                                      # ckr); with xmu 0.4 three others did, and itl4 100 changed
                                      # neither set. A count-only run that stops so is run again
                                      # at TIMING_STEP and judged on that run
# Newton convergence: 1 nA and 100 uV absolute (ngspice's defaults 1 pA and 1 uV) under the
# relative 1e-3; the divider's nodes swing the full supply. At the same time points (within 0.05 %)
# 7.7 % (tt) and 9.3 % (ss_hot) fewer iterations than the defaults, every count and settle figure
# the same, every div delay within 0.008 ps (docs/notes/mmd-bench-cpu.md, section of 2026-12-20)
TOLERANCES = "abstol=1e-9 vntol=1e-4"
# run B after its power-up cycles: every N once; the five changes make each of n0, n1 and n4 rise
# once and fall once (12 -> 14: n1 up; 14 -> 17: n4 up, n1 down, n0 up; 17 -> 15: n4 down, n1 up;
# 15 -> 16: n4 up, n1 down, n0 down; 16 -> 13: n4 down, n0 up)
SEQUENCE = [12, 14, 17, 15, 16, 13]
N_VALUES = sorted(set(SEQUENCE))
CHANGE_AFTER_EDGE = (0.3e-9, 0.8e-9, 0.5e-9)   # at the first frequency n changes this long after
                                                # a div rising edge, in turn: the DTC's edge comes
                                                # 0.3 to 0.8 ns after div; at the others mid-cycle
START_EDGE = 0                        # the div edge of run A (power-up, N = 12) from which run B is
                                      # planned and checked (a later one when run A's counts settle
                                      # later); the cycles before it are the power-up's
START_CYCLES = 32                     # run A's length in clock cycles: the power-up's first div
                                      # edge came 3.4 (ss_hot) to 7.3 (tt, ff_cold) clock cycles in,
                                      # at ss_hot its first count was 10 (both frequencies), and run A
                                      # needs one right count after that: 7.3 + 12 + 12 < 32
START_CYCLES_LONG = 72                # run A again this long when it has too few edges
RUN_B_TAIL = 0.2e-9                   # run B goes on this long after the edge that closes its last
                                      # planned cycle
LOAD_LOOKBACK = 50e-12                # n is decoded this long before each div rising edge
GUARD = 0.25e-9                       # no n change may be nearer than this to a div edge

# start states for the start-up runs (.ic on the divider's flop outputs, every other node at 0 V):
# (q1, q2) of the prescaler, (j1, j2, j3, j4) of the Johnson counter; the first six are in the plain
# Johnson counter's parasitic cycle
IC_STATES = [(0, 0, 0, 1, 0, 0), (1, 1, 1, 0, 1, 0), (0, 1, 1, 1, 0, 1), (1, 0, 0, 1, 1, 0),
             (1, 1, 1, 0, 1, 1), (0, 0, 0, 1, 0, 1), (1, 0, 1, 0, 0, 1), (0, 1, 0, 0, 0, 1)]
IC_N = 17
IC_PERIODS = 38                       # clock cycles a start-state run: the last of these runs came to
                                      # its fourth div edge (the end of its first right count)
                                      # 8.27 ns in (ss_hot; tt 8.25); 38 cycles are 8.64 ns at 4.4 GHz
IC_RIGHT_AFTER = 1                    # right counts in a row that each start-state run must end with:
                                      # in every such run at tt, ff_cold and ss_hot (1.5 ps step, 24
                                      # runs) each count after the first right one was right, and
                                      # the edges closing them had the same div delay to 0.001 ps:
                                      # the divider is periodic from that count on
IC_PERIODS_LONG = 4.5 * IC_N          # a state that has not settled in IC_PERIODS is run this long


def fail(msg):
    print(f"mmd: {msg}", file=sys.stderr)
    sys.exit(1)


def env():
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        fail("missing environment " + ", ".join(missing) + " (run it through signoff sim)")
    rundir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    os.makedirs(rundir, exist_ok=True)
    header = os.environ["SIGNOFF_HEADER"]
    if not os.path.isfile(header):                 # the header given as text
        path = os.path.join(rundir, "header.sp")
        with open(path, "w") as f:
            f.write(header + "\n")
        header = path
    netlist = os.environ["SIGNOFF_NETLIST"]
    if not os.path.isfile(netlist):
        path = os.path.join(rundir, "netlist.sp")
        with open(path, "w") as f:
            f.write(netlist + "\n")
        netlist = path
    try:
        spice.write_spiceinit(rundir)     # one thread a run and the kit's BSIM-CMG model
        # the wire-load switch (RUDI_WIRES, as spice.corner() applies it): the decks include the
        # copy of the header whose cwire carries the factor
        cwire = os.environ.get("SIGNOFF_CWIRE")
        header = spice.write_wired_header(header, rundir, spice.wire_factor(),
                                          float(cwire) if cwire else None)
    except spice.SimulationError as e:
        fail(str(e))
    return rundir, os.path.abspath(header), os.path.abspath(netlist), float(os.environ["SIGNOFF_VDD"])


def bits(n):
    return [(n >> i) & 1 for i in range(5)]


def pwl_for_bit(schedule, i, vdd, edge=20e-12):
    """PWL of the inverted bit i (each n_i passes one inverter): schedule = [(t, N), ...]."""
    pts = []
    level = vdd * (1 - bits(schedule[0][1])[i])
    pts.append((0.0, level))
    for t, n in schedule[1:]:
        new = vdd * (1 - bits(n)[i])
        if new != level:
            pts.append((t, level))
            pts.append((t + edge, new))
            level = new
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)


def deck(name, header, netlist, vdd, f_ghz, schedule, tstop, tmax, ic=None):
    period = 1e-9 / f_ghz
    lines = [
        f"* mmd block check: {name}",
        f".include {header}",
        f".include {netlist}",
        f".option method=trap {TOLERANCES}",
        # power-up: the supply ramps from 0 in 100 ps and every node starts at 0 V (uic): the
        # divider's dynamic nodes leave the operating point without a DC solution
        "vdd vdd 0 pwl(0 0 100p {vdd})",
        # clock: pulse source through a resistor into two kit inverters
        f"vck ckp 0 pulse(0 {{vdd}} 0 10p 10p {period / 2 - 10e-12:.6e} {period:.6e})",
        "rck ckp ckr {100*rscale}",
        # (the last inverter has 1 fin so that clk's edges are about 10 ps into the divider's load)
        "Nck1p ckb ckr vdd vdd pmos_lvt l=20n nfin=2",
        "Nck1n ckb ckr 0 0 nmos_lvt l=20n nfin=2",
        "Nck2p clk ckb vdd vdd pmos_lvt l=20n nfin=1",
        "Nck2n clk ckb 0 0 nmos_lvt l=20n nfin=1",
        "cckr ckr 0 {cwire}",
        "cckb ckb 0 {cwire}",
        "cclk clk 0 {cwire}",
    ]
    for i in range(5):
        lines += [
            f"vn{i} n{i}p 0 pwl({pwl_for_bit(schedule, i, vdd)})",
            f"rn{i} n{i}p n{i}r {{1000*rscale}}",
            f"Nn{i}p n{i} n{i}r vdd vdd pmos_rvt l=20n nfin=1",
            f"Nn{i}n n{i} n{i}r 0 0 nmos_rvt l=20n nfin=1",
            f"cn{i}r n{i}r 0 {{cwire}}",
            f"cn{i} n{i} 0 {{cwire}}",
        ]
    lines += [
        "xdut vdd 0 clk n0 n1 n2 n3 n4 div mmd",
        # load: the DTC's retiming-flop input, an inverter of 2 fins
        "Nldp ldo div vdd vdd pmos_lvt l=20n nfin=2",
        "Nldn ldo div 0 0 nmos_lvt l=20n nfin=2",
        "cdiv div 0 {cwire}",
        "cldo ldo 0 {cwire}",
        ic or "* start: every node at 0 V",
        ".save v(clk) v(div) v(n0) v(n1) v(n2) v(n3) v(n4)",
        f".tran 1p {tstop:.6e} 0 {tmax:.3e} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "rusage all",                     # ngspice's accounting: the transient's iterations
        f"wrdata {name}.txt v(clk) v(div) v(n0) v(n1) v(n2) v(n3) v(n4)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ic_line(state, vdd):
    q1, q2, j1, j2, j3, j4 = state
    nodes = {"z1": 1 - q1, "z2": q2, "j1": j1, "j2b": 1 - j2, "j3": j3, "j4b": 1 - j4, "j4": j4}
    return ".ic " + " ".join(f"v(xdut.{n})={v * vdd:.4f}" for n, v in nodes.items())


def run_deck(rundir, name, text):
    """Run one deck through spice.run (its run's ngspice slots, its failure words and its
    step-count guard, from the deck's .tran line) and read its waveform.
    Returns (data, error, ngspice CPU seconds)."""
    try:
        log = spice.run(rundir, name, text)
        cpu = spice.cpu_seconds(log)
    except spice.SimulationError as e:
        try:                                   # a failed run's CPU time, from its log
            with open(os.path.join(rundir, name + ".log"), errors="replace") as fh:
                cpu = spice.cpu_seconds(fh.read())
        except (OSError, spice.SimulationError):
            cpu = 0.0
        return None, str(e), cpu
    path = os.path.join(rundir, name + ".txt")
    if not os.path.isfile(path):
        return None, f"{name}: no waveform written (see {name}.log)", cpu
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 8 or len(data) < 3:
        return None, f"{name}: waveform without its columns or points", cpu
    return data, None, cpu


def run_iterations(rundir, name):
    """Newton iterations of a run's transient, from ngspice's accounting (rusage) in its
    log: the CPU measure that does not move with the machine's load. None when the log has none."""
    try:
        with open(os.path.join(rundir, name + ".log"), errors="replace") as fh:
            text = fh.read()
    except OSError:
        return None
    return spice.transient_iterations(text)


def crossings(t, v, level, rising=True):
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < level) & (b >= level))[0] if rising else \
        np.nonzero((a >= level) & (b < level))[0]
    return t[idx] + (level - a[idx]) * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def n_at(t, tn, vn, vdd):
    """N decoded from the n4..n0 waveforms at time t."""
    n = 0
    for i in range(5):
        n |= (int(np.interp(t, tn, vn[i]) > vdd / 2) << i)
    return n


def plan(t_ref, period, mid):
    """Schedule [(t, N)] and the predicted edge that closes the last planned cycle: N = SEQUENCE[0]
    from t = 0; the cycle that starts at t_ref has SEQUENCE[0], each later one the next entry.
    The change into each entry comes in the cycle before it: in its middle (mid) or
    CHANGE_AFTER_EDGE after its first edge (in turn)."""
    seq = SEQUENCE
    sched = [(0.0, seq[0])]
    t = t_ref
    for k in range(len(seq) - 1):
        length = seq[k] * period
        if seq[k + 1] != seq[k]:
            dt = 0.5 * length if mid else CHANGE_AFTER_EDGE[k % len(CHANGE_AFTER_EDGE)]
            sched.append((t + dt, seq[k + 1]))
        t += length
    t += seq[-1] * period
    return sched, t


def analyse(data, vdd, period, t_from):
    """Counts and timing of a run B: every output cycle from the div edge at t_from on is checked
    (count against N decoded before it, one pulse, delay, high time, swing); the cycles before it
    (the power-up's) are listed in "powerup" as (N expected, count)."""
    t = data[:, 0]
    clk, div = data[:, 1], data[:, 2]
    vn = [data[:, 3 + i] for i in range(5)]
    ck_r = crossings(t, clk, vdd / 2)
    dv_r = crossings(t, div, vdd / 2)
    dv_f = crossings(t, div, vdd / 2, rising=False)
    edges = dv_r[dv_r >= t_from - 0.1 * period]
    early = dv_r[dv_r < t_from - 0.1 * period]
    res = dict(cycles=0, errors=0, delays=[], highs=[], swings=[], detail=[], powerup=[])
    if len(early) and len(edges):
        early = np.append(early, edges[0])
        for a, b in zip(early[:-1], early[1:]):
            res["powerup"].append((n_at(a - LOAD_LOOKBACK, t, vn, vdd),
                                   int(np.count_nonzero((ck_r > a) & (ck_r <= b)))))
    for a, b in zip(edges[:-1], edges[1:]):
        count = int(np.count_nonzero((ck_r > a) & (ck_r <= b)))
        n_exp = n_at(a - LOAD_LOOKBACK, t, vn, vdd)
        res["cycles"] += 1
        if count != n_exp:
            res["errors"] += 1
        res["detail"].append((a, n_exp, count))
        before = ck_r[ck_r <= a]
        if len(before):
            res["delays"].append(a - before[-1])
        falls = dv_f[(dv_f > a) & (dv_f < b)]
        if len(falls) != 1:
            res["errors"] += 1           # more than one pulse, or no fall, in a cycle
        else:
            res["highs"].append((falls[0] - a) / period)
        sel = (t >= a) & (t <= b)
        res["swings"].append((min(div[sel].max(), vdd) - max(div[sel].min(), 0.0)) / vdd)
    # n changes near a div edge make the expected count ambiguous: the plan failed
    tn_changes = []
    for i in range(5):
        tn_changes += list(crossings(t, vn[i], vdd / 2)) + list(crossings(t, vn[i], vdd / 2, False))
    res["schedule_clash"] = sum(1 for tc in tn_changes if np.any(np.abs(edges - tc) < GUARD))
    res["edges"] = edges
    res["clk_edges"] = ck_r
    # 10-90 % rise time of the driven clock: each 10 % crossing with the next 90 % crossing
    r10 = crossings(t, clk, 0.1 * vdd)
    r90 = crossings(t, clk, 0.9 * vdd)
    j = np.searchsorted(r90, r10)
    ok = j < len(r90)
    rise = r90[j[ok]] - r10[ok]
    rise = rise[rise < period / 2]
    res["clk_edge"] = float(np.median(rise)) if len(rise) else float("nan")
    return res


def powerup_settle(res):
    """Output cycles of a run B's power-up (res["powerup"], the cycles before its checked ones)
    before every later power-up cycle has the right count: len(res["powerup"]) when its last one is
    wrong (the checked cycles after it are judged by their own counts)."""
    pre = res["powerup"]
    for i in range(len(pre) + 1):
        if all(n == c for n, c in pre[i:]):
            return i
    return len(pre)


def settle_cycles(data, vdd, n):
    """Output cycles of a constant-N start-up run (A or C) before every later cycle has the right
    count."""
    t, clk, div = data[:, 0], data[:, 1], data[:, 2]
    ck_r = crossings(t, clk, vdd / 2)
    dv_r = crossings(t, div, vdd / 2)
    counts = [int(np.count_nonzero((ck_r > a) & (ck_r <= b))) for a, b in zip(dv_r[:-1], dv_r[1:])]
    for i in range(len(counts)):
        if all(c == n for c in counts[i:]):
            return i, dv_r, counts
    return None, dv_r, counts


def main():
    try:
        study.refuse_under_signoff(STUDY_SWITCHES)
    except study.StudyRefused as e:
        fail(str(e))
    rundir, header, netlist, vdd = env()
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    jobs = int(os.environ.get("MMD_JOBS", "2"))
    periods = {f: 1e-9 / f for f in FREQS_GHZ}
    cost = []                               # (run, time points, ngspice CPU s, iterations)

    def run_one(job):
        """job = (name, text) or (name, text, finer): finer = (name, text) of the same count-only
        deck at TIMING_STEP, run when the first stops with "timestep too small"."""
        name, text = job[:2]
        data, err, cpu = run_deck(rundir, name, text)
        tries = [(name, data, cpu)]
        if err and len(job) > 2 and "timestep too small" in err:
            name2, text2 = job[2]
            data, err, cpu = run_deck(rundir, name2, text2)
            tries.append((name2, data, cpu))
        return data, err, tries

    def run_all(jobs_list):
        """Run the jobs MMD_JOBS at a time; fail on any error; return the waveforms."""
        with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
            out = list(ex.map(run_one, jobs_list))
        for _, _, tries in out:
            for name, data, cpu in tries:
                cost.append((name, 0 if data is None else len(data), cpu,
                             run_iterations(rundir, name)))
            if len(tries) > 1:
                print(f"# {tries[0][0]} stopped with 'timestep too small' at the counting step "
                      f"{COUNT_STEP * 1e12:.1f} ps: run again at {TIMING_STEP * 1e12:.1f} ps "
                      f"({tries[1][0]}), judged on that run")
        problems = [err for _, err, _ in out if err]
        if problems:
            fail("; ".join(problems))
        return [data for data, _, _ in out]

    def start_deck(f, cycles, tag):
        # at run B's own step, which starts from the same power-up (the note at TIMING_STEP)
        name = f"mmd_{corner}_{f:.1f}ghz_{tag}"
        return (name, deck(name, header, netlist, vdd, f, [(0.0, 12)], cycles * periods[f],
                           TIMING_STEP))

    def ic_deck(k, st, cycles, tag):
        name = f"mmd_{corner}_{f0:.1f}ghz_{tag}{k}"
        return (name, deck(name, header, netlist, vdd, f0, [(0.0, IC_N)], cycles * periods[f0],
                           COUNT_STEP, ic=ic_line(st, vdd)),
                (name + "_fine", deck(name + "_fine", header, netlist, vdd, f0, [(0.0, IC_N)],
                                      cycles * periods[f0], TIMING_STEP, ic=ic_line(st, vdd))))

    # run A: power-up at N = 12, to plan run B (run again longer when it has too few edges)
    out_a = dict(zip(FREQS_GHZ, run_all([start_deck(f, START_CYCLES, "start") for f in FREQS_GHZ])))
    t_ref, settle_a = {}, {}
    for f in FREQS_GHZ:
        s, dv_r, counts = settle_cycles(out_a[f], vdd, 12)
        if s is None or len(dv_r) <= max(START_EDGE, s):
            print(f"# {corner} {f:.1f} GHz start-up (N 12) in {START_CYCLES} clock cycles: counts "
                  f"{counts}; run again for {START_CYCLES_LONG}")
            out_a[f] = run_all([start_deck(f, START_CYCLES_LONG, "startlong")])[0]
            s, dv_r, counts = settle_cycles(out_a[f], vdd, 12)
        print(f"# {corner} {f:.1f} GHz start-up (N 12): clock counts per output cycle {counts}")
        if s is None or len(dv_r) <= max(START_EDGE, s):
            fail(f"{corner} {f:.1f} GHz: the start-up run does not settle to N = 12 "
                 f"(div edges {len(dv_r)}, counts {counts})")
        t_ref[f] = dv_r[max(START_EDGE, s)]
        settle_a[f] = s
    # runs B (each frequency) and C (start states at the first frequency) together
    f0 = FREQS_GHZ[0]
    decks_b, plans = [], {}
    for i, f in enumerate(FREQS_GHZ):
        sched, t_end = plan(t_ref[f], periods[f], mid=i > 0)
        plans[f] = (sched, t_end)
        name = f"mmd_{corner}_{f:.1f}ghz_sweep"
        decks_b.append((name, deck(name, header, netlist, vdd, f, sched, t_end + RUN_B_TAIL,
                                   TIMING_STEP)))
    decks_ic = [ic_deck(k, st, IC_PERIODS, "ic") for k, st in enumerate(IC_STATES)]
    out = run_all(decks_b + decks_ic)
    out_b = dict(zip(FREQS_GHZ, out[:len(decks_b)]))
    out_ic = out[len(decks_b):]
    settle_ic = []
    for k, (st, data) in enumerate(zip(IC_STATES, out_ic)):
        s, dv_r, counts = settle_cycles(data, vdd, IC_N)
        if s is None or len(counts) - s < IC_RIGHT_AFTER:
            print(f"# {corner} {f0:.1f} GHz start state {st} (N {IC_N}) in {IC_PERIODS} clock "
                  f"cycles: counts {counts}; run again for {IC_PERIODS_LONG}")
            data = run_all([ic_deck(k, st, IC_PERIODS_LONG, "iclong")])[0]
            s, dv_r, counts = settle_cycles(data, vdd, IC_N)
        print(f"# {corner} {f0:.1f} GHz start state {st} (N {IC_N}): counts {counts}")
        if s is None or len(counts) - s < IC_RIGHT_AFTER:
            fail(f"{corner}: start state {st} does not settle to N = {IC_N} with {IC_RIGHT_AFTER} "
                 f"right counts after it (counts {counts})")
        settle_ic.append(s)
    total = dict(cycles=0, errors=0, delays=[], highs=[], swings=[], clash=0, edge=[])
    missing, settle = [], {}
    for i, f in enumerate(FREQS_GHZ):
        sched, t_end = plans[f]
        r = analyse(out_b[f], vdd, periods[f], t_ref[f])
        settle[f] = max(settle_a[f], powerup_settle(r))
        expected_cycles = len(SEQUENCE)
        if r["cycles"] < expected_cycles or not r["highs"] or not r["delays"]:
            missing.append(f"{f:.1f} GHz: {r['cycles']} of {expected_cycles} cycles")
            continue
        pre = " ".join(f"{n}:{c}" for n, c in r["powerup"])
        detail = " ".join(f"{n}:{c}" for _, n, c in r["detail"])
        print(f"# {corner} {f:.1f} GHz power-up expected:counted: {pre}; then, n changed "
              f"{'mid-cycle' if i else 'after div'}: {detail}")
        print(f"# {corner} {f:.1f} GHz: cycles {r['cycles']}, wrong {r['errors']}, "
              f"settle {settle[f]} cycles, div delay {1e12 * min(r['delays']):.2f} to "
              f"{1e12 * max(r['delays']):.2f} ps, high >= {min(r['highs']):.3f} clk, "
              f"clk edge {1e12 * r['clk_edge']:.2f} ps")
        total["cycles"] += r["cycles"]
        total["errors"] += r["errors"]
        total["delays"] += r["delays"]
        total["highs"] += r["highs"]
        total["swings"] += r["swings"]
        total["clash"] += r["schedule_clash"]
        total["edge"].append(r["clk_edge"])
    for name, points, cpu, its in cost:
        print(f"# {name}: {points} time points, {'?' if its is None else its} iterations, "
              f"ngspice {cpu:.1f} CPU-s")
    its = [i for _, _, _, i in cost]
    print(f"# {corner}: {len(cost)} ngspice runs, {sum(p for _, p, _, _ in cost)} time points, "
          + (f"{sum(its)} iterations" if None not in its else
             f"iterations not in {its.count(None)} of the logs")
          + f", ngspice {sum(c for _, _, c, _ in cost):.1f} CPU-s")
    if missing:
        fail("missing div edges: " + "; ".join(missing))
    print(f"mmd_ratio_errors = {total['errors']}")
    print(f"mmd_cycles = {total['cycles']}")
    print(f"mmd_settle_cycles = {max(list(settle.values()) + settle_ic)}")
    print(f"mmd_div_delay_min_ps = {1e12 * min(total['delays']):.1f}")
    print(f"mmd_div_delay_max_ps = {1e12 * max(total['delays']):.1f}")
    print(f"mmd_high_min_cycles = {min(total['highs']):.2f}")
    print(f"mmd_swing_min_pct = {100 * min(total['swings']):.1f}")
    print(f"mmd_clk_edge_ps = {1e12 * max(total['edge']):.1f}")
    if not np.all(np.isfinite(total["edge"])):
        fail("the clock's rise time could not be measured")
    if total["clash"]:
        fail(f"{total['clash']} n changes fell within {GUARD * 1e9:.2f} ns of a div edge: "
             "the check's plan does not hold, its counts are not judged")
    if total["errors"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
