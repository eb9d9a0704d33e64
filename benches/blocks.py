#!/usr/bin/env python3
"""Block check of the bias, the charge pump and the PFD at one corner (a signoff command bench),
and the block measurements that the loop model takes from them.

Run by signoff: `signoff sim signoff/rudi.toml blocks --corner C`. Reads the corner through
benches/spice.py corner() ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and the SIGNOFF_*
figures); every deck, log and data file goes into $SIGNOFF_DIR, every ngspice run through
spice.run. Prints its figures as "name = number" and exits non-zero when a simulation fails or a
figure can't be measured.

Measurement functions (stable names, imported by the model bench; c = spice.corner(),
netlist_path = a cells netlist with bias, cp and pfd, folder = the run folder; SI units; each
raises spice.SimulationError when it can't measure):
  pump_currents(c, netlist_path, folder, icp, vctrls) -> (i_up, i_dn)
        the pump's currents while pumping at pump-current code icp (0..3), at each vctrl (V):
        i_up the current that up = 1 sources into vctrl, i_dn the current that dn = 1 sinks out
        of it (both positive, A). One DC sweep: two pumps, each fed by its own bias cell, one
        with up = 1, one with dn = 1, vctrl forced by a source.
  first_edge(c, netlist_path, folder) -> (t0, bias figures)
        the first reference edge (s) of every transient that reads the PFD and the pump after
        the supply's ramp: the ramp (SUPPLY_RAMP) plus START_FACTOR times the bias cell's start
        that the bias_start deck measures in this run (bias_start_ns), rounded up to a whole
        START_ROUND (start_from_bias); with the bias_start deck's figures.
  pfd_pulse(c, netlist_path, folder, t0=None) -> s
        the width of the up and dn pulses at zero phase error (their mean, s): one transient of
        the PFD driving the pump into the loop filter, ref and fb the same edge, the first edge
        at t0 (first_edge's; measured by its own bias_start run when None).
  early_threshold(c, netlist_path, folder, t0=None) -> s
        the fb advance (fb before ref, + = fb early, s) at which `early` flips from 0 to 1: a search
        on the fb timing in which every reference cycle of a run tries one advance (the PFD
        starts each cycle afresh; the advances in a seeded shuffled order), so that each run of
        EARLY_SCAN advances narrows the bracket about EARLY_SCAN-fold (a bisection with several
        points a run); EARLY_RUNS runs. Near a tie the element may read either way: the
        threshold is the middle between the highest advance that read 0 and the lowest that
        read 1, and the search fails when early does not flip or that zone is wider than
        EARLY_MIXED_MAX. The advance is measured at the PFD's pins (mid-supply crossings), not
        at the sources; early is read at the falling ref edge of each cycle, as the logic
        takes it. The first edge at t0, as pfd_pulse's.
  hold_level(c, netlist_path, folder) -> V
        vctrl parked by hold = 1 (pump idle, vctrl on the loop filter): a DC operating point.

Decks (all transistors; ideal elements only in the bench around the cells). Every logic level that
enters the pump (en, hold, ic0, ic1) passes the logic driver lg_drv of benches/drivers.sp; ref
and fb come from sources through 500 ohm into two src_inv stages, the same on both inputs.
  bias_start   supply ramped 0 -> vdd over 1 ns through 1 ohm, en with it, then en off and on;
               each output into ib_sink -> bias_ua_*, bias_ua_*_rnorm (rnorm: the current times the
               corner's rscale), bias_start_ns, bias_off_na, bias_reon_err_pct
  cp_dc_K      pump_currents at code K over vctrl 0.15..0.55 V -> cp_up_ua / cp_dn_ua at 0.35 V,
               cp_mismatch_pct (worst over LOOP_VCTRL, the range where the loop runs), the
               code ratios cp_ratio_cK (mean of up and dn at 0.35 V against code 0); every
               point goes to cp_currents.csv (corner, code, vctrl_v, i_up_a, i_dn_a) in the
               run folder, which docs/loop_table.py reads
  cp_hold      hold_level (DC) and two transients from 0.15 and 0.55 V on the filter
               -> cp_hold_v, cp_hold_settle_ns
  pfd_cp_*     the PFD drives the pump (at LOOP_CODE, the loop's code), the pump the loop filter. The
               supply ramps from 0 and the first reference edge comes at first_edge's t0
               (pfd_first_edge_ns: the bias cell's start, 13.6 ns at tt, times 1.5 after the ramp,
               22 ns at tt), so that every measured cycle comes after the bias is up; each run
               checks it (bias_settled: the bias cell's current into the pump, i(vib), over the
               quarter period before the first measured window, OFF_CYCLE's, within
               BIAS_SETTLE_TOL of its mean over the last cycle, or the bench fails). With the
               first edge at 1 ns (en at 11 ns, before the bias was up) the first pulse read
               -112.5 % at tt (the note "Blocks bench: the PFD decks before the bias
               is up"). en is low for
               the first EN_EDGE reference cycles (bias, sources and balance loop running, currents
               steered idle through xj) and rises half a period before edge EN_EDGE. The charge
               into the filter in each cycle gives: the charge while off (cp_off_q_fc), the first
               pulse after en against the settled ones (cp_first_pulse_pct: 100 x first/settled
               - 100), the gain against the phase error (pfd_gain_ua) and the lock point (the
               phase error where the settled charge a cycle crosses zero, pfd_lock_ps, fb minus
               ref). The zero-error run gives the pulse widths.
  pfd_early_*  early_threshold's runs (the first edge and the bias check as pfd_cp's, the check
               before the first measured cycle, EARLY_START's) -> early_threshold_ps,
               early_resolution_ps (the last bracket), and early_minus_lock_ps (the threshold
               against the lock point, both as fb advances).
The transients force a 1 ps step around the edges with breakpoints and take 10 ps between them
(docs/notes/blocks-time-step.md); pfd_pulse and the early runs take 40 ps between them, and
pfd_pulse corners every 2 and 4 ps (PULSE_STEPS, EARLY_STEPS; docs/notes/model-bench-cpu.md), with
breakpoints every MAX_STEP over the supply's ramp to START_BP_END and none from there to the first
edge (the bias cell's start at the run's own step).
"""
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import spice  # noqa: E402

DRIVERS = ROOT / "benches" / "drivers.sp"
LPF = ROOT / "circuits" / "lpf.sp"
CODES = (0, 1, 2, 3)
VSWEEP = (0.15, 0.55)          # the DC sweep of the block check (V)
LOOP_VCTRL = (0.2, 0.5)        # vctrl where the loop runs (the VCO bench's 0.25 .. 0.50 V and
                               # 50 mV below it): mismatch is judged here
# the pump's DC decks: 10 G ohm from every node to ground (at most 0.07 nA a node, against the
# pump's tens of uA): without it the three-pump deck's operating point failed gmin and source
# stepping and ran on in ngspice's transient op for minutes; with it 3.5 s (tt, 7 points)
DC_OPTIONS = "rshunt=1e10"
DC_STEP = 0.0025               # DC sweep step (V); pump_currents interpolates between its points
START_FACTOR = 1.5             # the first reference edge of the pfd_cp and early decks: the supply's
                               # ramp plus START_FACTOR times the bias cell's start (bias_start_ns,
                               # the bench's own bias_start deck), rounded up to START_ROUND
START_ROUND = 1e-9
BIAS_SETTLE_TOL = 0.01         # the bias current into the pump at the first measured edge within
                               # this fraction of its level over the run's last cycle
                               # (bias_settled; bias_start_ns takes 2 %)
START_BP_END = 2e-9            # the runs at a longer step than MAX_STEP: breakpoints every
                               # MAX_STEP up to here (the supply's ramp and 1.2 ns after it)
SUPPLY_RAMP = 0.8e-9           # the supply's ramp from 0 at the start of each transient (the
                               # dynamic flops have no DC operating point: docs/notes/pfd-operating-point.md)
EDGE = 15e-12                  # source edge (0-100 %) before the 500 ohm and the two src_inv
EN_EDGE = 3                    # en rises half a period before this reference edge
NCYC = 7                       # reference edges in each pfd_cp run (0 .. NCYC-1)
SETTLED = (5, 6)               # the cycles whose charge is the settled one
OFF_CYCLE = 1                  # a whole cycle with en = 0 (after the start-up)
PHASES_PS = (-100, 0, 100)
TRIM_VCTRL = 0.375             # the trim's reach is read here (the middle of the loop's range,
                               # the mismatch bench's lock level)
LOOP_CODE = 1                  # the pump code the loop runs at (ICP_BY_NINT, docs/loop_design.md)   # fb minus ref in the pfd_cp runs
MAX_STEP = "10p"              # between the edges (the dense breakpoints set the step at them)
FINE_STEP = 1e-12             # the step forced at the rising edges and the pulses after them
FINE_SPAN = (-20e-12, 200e-12)   # around each cycle's rising ref and fb edges: it must outlast
                                 # the PFD's reset, which falls 151.5 to 155 ps after the later
                                 # source edge at 2x wire loads and ss_hot (114 to 117 ps at 1x);
                                 # to 120 ps, pfd_early_0 stopped there with 'timestep too small'
                                 # (the doubled-wire run of commit ef5ba91). To 200 ps bench blocks
                                 # ran whole at ss_hot 2x, and its 1x figures did not move in their
                                 # first four digits (runs in copies of commit d6cb568)
MID_STEP = 2e-12              # at the falling edges
MID_SPAN = (-10e-12, 100e-12)   # around each falling edge: it must outlast the source drivers'
                                 # switching at 2x wire loads; to 60 ps, pfd_cp_p0_c1 (pfd_pulse)
                                 # stopped 86 ps after a falling reference edge with 'timestep too
                                 # small' at node rs1 at tt 2x (the doubled-wire run of commit
                                 # ebfa6a3), with the rising edges' window to 120 or to 200 ps. To
                                 # 100 ps pfd_pulse ran at every corner at 1x and 2x: 39.8885 /
                                 # 53.3724 / 31.3994 ps at 1x (tt / ss_hot / ff_cold; 39.8885 /
                                 # 53.3706 / 31.3990 with 60 ps in the CI run of ebfa6a3) and
                                 # 53.3455 / 72.7090 / 40.9696 ps at 2x (docs/notes/blocks-time-step.md)
STEPS = (MAX_STEP, FINE_STEP, MID_STEP)
# pfd_pulse (the pulse widths) and the early runs (early read at the falling ref edge) read nothing
# between the edges' spans, where the PFD idles: a 40 ps step there. After a breakpoint ngspice
# cuts its step to a tenth of the gap to the next one and then doubles it, so that corners every
# 2 ps give steps of 0.2, 0.4, 0.8 and 0.6 ps (every 1 ps: 0.1, 0.2, 0.4, 0.3): pfd_pulse takes
# corners every 2 ps at the rising edges and 4 ps at the falling ones. Against STEPS at tt
# (docs/notes/model-bench-cpu.md): pfd_pulse 39.952 ps against 39.934 (48 % fewer Newton
# iterations); the early runs with the 40 ps step alone gave the same threshold to every digit
# (16 % fewer iterations in the pfd_cp run), with 2 ps corners as well it moved by 0.024 ps,
# which the trim rows follow, so they keep STEPS' corners.
PULSE_STEPS = ("40p", 2e-12, 4e-12)
EARLY_STEPS = ("40p", FINE_STEP, MID_STEP)
TRAN_OPTIONS = ""
EARLY_START = 2                # the first EARLY_START cycles of an early run are its start-up
EARLY_SCAN = 12                # advances tried a run (the bracket shrinks about that many fold a run)
EARLY_RUNS = 2
EARLY_SPAN = (-20e-12, 30e-12)  # the first run's advances (fb advance, s)
EARLY_MIXED_MAX = 2e-12        # widest zone of alternating reads that counts as a flip


class Fail(Exception):
    pass


# ------------------------------------------------------------------------------ deck pieces
def _deck(c, netlist_path, title, body):
    return "* %s, corner %s\n.include %s\n.include %s\n.include %s\n%s\n.end\n" % (
        title, c["name"], c["header"], netlist_path, DRIVERS, body)


def _run(c, netlist_path, folder, name, body):
    return spice.run(folder, name, _deck(c, netlist_path, name, body))


def _load(folder, fname, ncol, nmin=3):
    """A wrdata file as an array; raise SimulationError when it is missing or garbled."""
    path = pathlib.Path(folder) / fname
    try:
        a = np.loadtxt(path, ndmin=2)
    except Exception as e:  # missing or garbled
        raise spice.SimulationError("%s: %s" % (fname, e))
    if a.shape[1] < ncol or a.shape[0] < nmin or not np.all(np.isfinite(a)):
        raise spice.SimulationError("%s: shape %s or non-finite values" % (fname, a.shape))
    return a


def _logic(name, node, level):
    """A logic level as the logic drives it: a source (level, or a PWL) into lg_drv."""
    return "v%s %s_s 0 %s\nx%s vdd 0 %s_s %s lg_drv\n" % (name, name, level, name, name, node)


def _lv(bit):
    return "{vdd}" if bit else "0"


BAL_MID = 32                   # the balance trim's mid code (bal5 high, the rest low): the nominal
                               # balance; the logic does not drive bal0..bal5 yet, every bench
                               # drives them at this code
BAL_BITS = 6


def _check_bal(bal):
    if not isinstance(bal, (int, np.integer)) or not 0 <= int(bal) < 1 << BAL_BITS:
        raise ValueError("bal must be a balance trim code 0..63, not %r" % (bal,))
    return int(bal)


def _bal_lines(tag, bal=BAL_MID):
    """(netlist lines, port text): the trim word bal0..bal5 at code BAL through lg_drv."""
    bal = _check_bal(bal)
    lines = "".join(_logic("bal%d%s" % (k, tag), "bal%d%s" % (k, tag), _lv((bal >> k) & 1))
                    for k in range(BAL_BITS))
    return lines, " ".join("bal%d%s" % (k, tag) for k in range(BAL_BITS))


def _pump(tag, up, dn, en, hold, code, out, bal=BAL_MID):
    """A pump with its own bias cell, its logic ports through lg_drv, up/dn at static levels."""
    t = tag
    bl, bp = _bal_lines(t, bal)
    return (_logic("en" + t, "en" + t, en) + _logic("hold" + t, "hold" + t, hold) +
            _logic("ic0" + t, "ic0" + t, _lv(code & 1)) + _logic("ic1" + t, "ic1" + t, _lv(code >> 1)) +
            bl +
            ("vup{t} up{t} 0 {u}\nvupb{t} upb{t} 0 {ub}\nvdn{t} dn{t} 0 {d}\nvdnb{t} dnb{t} 0 {db}\n"
            "xb{t} vdd 0 vdd ib{t} ibd{t} ibv{t} bias\nxsd{t} ibd{t} 0 ib_sink\nxsv{t} ibv{t} 0 ib_sink\n"
            "xc{t} vdd 0 up{t} upb{t} dn{t} dnb{t} en{t} hold{t} ic0{t} ic1{t} {bp} ib{t} {o} cp\n").format(
                t=t, u=_lv(up), ub=_lv(1 - up), d=_lv(dn), db=_lv(1 - dn), o=out, bp=bp))


_NETLIST_HAS_LPF = {}


def _filter_lines(netlist_path=None):
    """The loop filter of the macro on vctrl: the lpf cell of the netlist when it holds one
    (a bench that lists lpf among its cells), else circuits/lpf.sp itself."""
    if netlist_path is not None and netlist_path not in _NETLIST_HAS_LPF:
        try:
            text = pathlib.Path(netlist_path).read_text().lower()
        except OSError:
            text = ""
        _NETLIST_HAS_LPF[netlist_path] = ".subckt lpf " in text
    if netlist_path is not None and _NETLIST_HAS_LPF[netlist_path]:
        return "xlpf vctrl 0 lpf\n"
    return ".include %s\nxlpf vctrl 0 lpf\n" % LPF


def _clock_pwl(edges, tref, vdd_expr="{vdd}"):
    """A PWL square wave that rises at each of EDGES (s) and falls half a period later."""
    pts = ["0 0"]
    for t in edges:
        pts.append("%.6e 0 %.6e %s" % (t, t + EDGE, vdd_expr))
        tf = t + 0.5 * tref
        pts.append("%.6e %s %.6e 0" % (tf, vdd_expr, tf + EDGE))
    return "pwl(%s)" % " ".join(pts)


def _steps(edges_a, edges_b, tref, tstop, start_step=None, fine_step=FINE_STEP,
           mid_step=MID_STEP, t0=None):
    """A PWL of zero volts whose corners are the breakpoints that force the transient's step
    down to FINE_STEP around each cycle's rising ref and fb edges and to MID_STEP around the
    falling ones: the kit's devices give the step control no charge error to go by, so the
    step is set where the timing is measured, and MAX_STEP elsewhere."""
    pts = set()
    for ta, tb in zip(edges_a, edges_b):
        lo, hi = min(ta, tb) + FINE_SPAN[0], max(ta, tb) + FINE_SPAN[1]
        pts.update(np.round(np.arange(lo, hi, fine_step) / 1e-15).astype(np.int64).tolist())
        for tf in (ta + 0.5 * tref, tb + 0.5 * tref):
            pts.update(np.round(np.arange(tf + MID_SPAN[0], tf + MID_SPAN[1], mid_step) /
                                1e-15).astype(np.int64).tolist())
    if start_step is not None:
        # the supply's ramp at START_STEP (a run whose max_step is longer than MAX_STEP: at 40 ps
        # the start from the supply ramp stopped with "timestep too small"), up to START_BP_END or
        # the first edge; the bias cell's start after it takes the run's own step (with the
        # first edge at 1 ns it ran through the measured cycles at the 40 ps step at every corner)
        if t0 is None:
            raise ValueError("a start step needs the first edge t0")
        pts.update(np.round(np.arange(start_step, min(t0, START_BP_END), start_step) /
                            1e-15).astype(np.int64).tolist())
    ts = sorted(p for p in pts if 0 < p < tstop / 1e-15)
    return "vbp bp 0 pwl(0 0 %s)\nrbp bp 0 1k\n" % " ".join("%.6e 0" % (p * 1e-15) for p in ts)


def crossings(t, v, level, rising):
    """Times where v crosses level (linear interpolation), rising or falling."""
    s = np.sign(v - level)
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    out = []
    for i in idx:
        f = (level - v[i]) / (v[i + 1] - v[i])
        out.append(t[i] + f * (t[i + 1] - t[i]))
    return np.array(out)


def pulse_widths(t, v, vdd, t0, t1):
    """Widths of the high pulses of v that start between t0 and t1."""
    r = crossings(t, v, vdd / 2, True)
    f = crossings(t, v, vdd / 2, False)
    w = []
    for tr in r[(r > t0) & (r < t1)]:
        nxt = f[f > tr]
        if len(nxt):
            w.append(nxt[0] - tr)
    return np.array(w)


# ------------------------------------------------------------------------------ pump currents
def _check_code(icp):
    if not isinstance(icp, (int, np.integer)) or not 0 <= int(icp) <= 3:
        raise ValueError("icp must be a pump-current code 0..3, not %r" % (icp,))
    return int(icp)


def pump_currents(c, netlist_path, folder, icp, vctrls, bal=BAL_MID, name=None):
    """(i_up, i_dn) in A at each of vctrls (V), pump-current code icp, trim code bal; see the
    module's text. name: the run's name (cp_dc_K, with _bBB off the mid trim code, when None)."""
    code = _check_code(icp)
    bal = _check_bal(bal)
    v = np.asarray(vctrls, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)) or v.min() < 0 or v.max() > c["vdd"]:
        raise ValueError("vctrls must be finite levels inside the supply, not %r" % (vctrls,))
    lo = math.floor(v.min() / DC_STEP + 1e-9) * DC_STEP
    nstep = max(1, int(math.ceil((v.max() - lo) / DC_STEP - 1e-9)))
    hi = lo + nstep * DC_STEP
    if name is None:
        name = "cp_dc_%d" % code + ("" if bal == BAL_MID else "_b%02d" % bal)
    body = (".option method=trap %s\nvs vdd 0 {vdd}\n" % DC_OPTIONS + balanced_pumps(code, bal) +
            "vx vx 0 0.35\n.dc vx %.6f %.6f %.6f\n" % (lo, hi + 1e-6, DC_STEP) +
            ".control\nrun\nwrdata %s.txt i(vmu) i(vmd)\n.endc\n" % name)
    _run(c, netlist_path, folder, name, body)
    a = _load(folder, name + ".txt", 4, nmin=2)
    vs = a[:, 0]
    if len(vs) != nstep + 1 or abs(vs[0] - lo) > 1e-6 or abs(vs[-1] - hi) > 1e-6:
        raise spice.SimulationError("%s: sweep points %d from %g to %g, not %d from %g to %g" % (
            name, len(vs), vs[0], vs[-1], nstep + 1, lo, hi))
    i_up = a[:, 1]
    i_dn = -a[:, 3]
    iu = np.interp(v, vs, i_up)
    idn = np.interp(v, vs, i_dn)
    if np.any(iu <= 0) or np.any(idn <= 0):
        raise spice.SimulationError("%s: a pump current is not of the right sign" % name)
    return [float(x) for x in iu], [float(x) for x in idn]


def balanced_pumps(code, bal=BAL_MID, cell="cp", bias="bias", tag=""):
    """Three pumps on the swept vctrl vx, each fed by its own bias cell: u with up = 1, d with
    dn = 1, i idle (up = dn = 0). The pump's balance amplifier sets its pmos sources' gate pb
    while idle, so that the idle current through the joined node xj is zero; a pulse is far
    shorter than that loop's response, so during a pulse pb keeps its idle level, and xj its idle
    level on its capacitor. Held static, up = 1 alone would starve xj and drive pb to a rail:
    pump u's pb and the xj of pumps u and d are therefore held at the idle pump's (measurement
    sources on the cell's internal nodes, as the cell's capacitors hold them through a pulse). i(vmu) is what pump u pushes out of its
    vctrl port, -i(vmd) what pump d pulls into its own."""
    out = ""
    for side, (up, dn) in (("u", (1, 0)), ("d", (0, 1)), ("i", (0, 0))):
        t = side + tag
        p = _pump(t, up, dn, "{vdd}", "0", code, "o" + t, bal)
        if cell != "cp" or bias != "bias":
            p = p.replace(" ib%s o%s cp\n" % (t, t), " ib%s o%s %s\n" % (t, t, cell))
            p = p.replace(" ibv%s bias\n" % t, " ibv%s %s\n" % (t, bias))
        out += p + "vm%s o%s vx 0\n" % (t, t)
    # through a pulse the joined node xj keeps its idle level on its capacitor: held at the idle
    # pump's in u and d (static, nothing else would hold it: it would run to a rail), and u's
    # pb at the idle pump's
    out += ("epb%s xcu%s.pb 0 xci%s.pb 0 1\nexu%s xcu%s.xj 0 xci%s.xj 0 1\n"
            "exd%s xcd%s.xj 0 xci%s.xj 0 1\n" % ((tag,) * 9))
    return out


# ------------------------------------------------------------------------------ hold
def hold_level(c, netlist_path, folder):
    """vctrl parked by hold = 1 (pump idle, vctrl on the loop filter alone), V: a DC point."""
    name = "cp_hold_op"
    body = (".option method=trap\nvs vdd 0 {vdd}\n" +
            _pump("", 0, 0, "{vdd}", "{vdd}", 0, "vctrl") + _filter_lines(netlist_path) +
            ".control\nop\nlet vh = v(vctrl)\necho \"hold_vctrl_v = $&vh\"\n.endc\n")
    log = _run(c, netlist_path, folder, name, body)
    for ln in log.splitlines():
        if ln.startswith("hold_vctrl_v = "):
            try:
                vh = float(ln.split("=")[1])
            except ValueError:
                break
            if not 0.05 < vh < c["vdd"] - 0.05:
                raise spice.SimulationError("%s: hold level %g V is not a parked vctrl" % (name, vh))
            return vh
    raise spice.SimulationError("%s: no hold level in the log" % name)


def hold_settle(c, netlist_path, folder, v0, tstop=6e-6):
    """Transient from vctrl = v0 on the filter with hold = 1: (final V, last time > 10 mV away)."""
    tag = "%02d" % int(round(v0 * 100))
    name = "cp_hold_%s" % tag
    body = (".option method=trap\nvs vdd 0 {vdd}\n" +
            _pump("", 0, 0, "{vdd}", "{vdd}", 0, "vctrl") + _filter_lines(netlist_path) +
            ".ic v(vctrl)=%g v(xlpf.vc1)=%g\n.tran 1n %g 0 5n\n"
            ".control\nrun\nwrdata %s.txt v(vctrl)\n.endc\n" % (v0, v0, tstop, name))
    _run(c, netlist_path, folder, name, body)
    a = _load(folder, name + ".txt", 2)
    t, vv = a[:, 0], a[:, 1]
    if t[-1] < tstop * 0.999:
        raise spice.SimulationError("%s: ended at %g s" % (name, t[-1]))
    fin = vv[t > 0.9 * tstop].mean()
    away = np.where(np.abs(vv - fin) > 0.01)[0]
    return fin, (t[away[-1]] if len(away) else 0.0)


# ------------------------------------------------------------------------------ pfd + cp
def _pfd_cp_body(c, name, fb_offsets, en_rise, code=LOOP_CODE, save_all=True, netlist_path=None,
                 steps=None, t0=None):
    """ref and fb through real drivers into pfd -> cp -> loop filter. fb_offsets: fb's edge after
    ref's (s), one a reference cycle; en_rise: the time en's source rises (None: en high);
    steps: (largest step, breakpoint spacing around the rising edges, around the falling ones),
    STEPS when None; t0: the first reference edge (s; first_edge's start). i(vib) is the bias
    cell's current into the pump's ib (bias_settled reads it)."""
    if t0 is None or not 0 < t0 < 1e-6:
        raise ValueError("the first reference edge t0 must be given (first_edge), not %r" % (t0,))
    max_step, fine_step, mid_step = STEPS if steps is None else steps
    tref = 1.0 / c["fref"]
    ncyc = len(fb_offsets)
    ref_edges = [t0 + k * tref for k in range(ncyc)]
    fb_edges = [t0 + k * tref + d for k, d in enumerate(fb_offsets)]
    tstop = t0 + (ncyc - 0.25) * tref
    if en_rise is None:
        en = "{vdd}"
    else:
        en = "pwl(0 0 %.6e 0 %.6e {vdd})" % (en_rise, en_rise + 20e-12)
    vec = "i(vmeas) v(up) v(dn) v(upb) v(dnb) v(early) v(ref) v(fb) v(vctrl) i(vib)" if save_all \
        else "v(early) v(ref) v(fb) i(vib)"
    return (".option method=trap %s\n"
            "vs vdd 0 pwl(0 0 %.3e {vdd})\n"
            "vref rs0 0 %s\nvfb fs0 0 %s\n"
            "rref rs0 rs1 500\nrfb fs0 fs1 500\n"
            "xdr1 vdd 0 rs1 rs2 src_inv\nxdr2 vdd 0 rs2 ref src_inv\n"
            "xdf1 vdd 0 fs1 fs2 src_inv\nxdf2 vdd 0 fs2 fb src_inv\n"
            "cref ref 0 {cwire}\ncfb fb 0 {cwire}\n"
            "xp vdd 0 ref fb up upb dn dnb early pfd\n"
            "cwu up 0 {cwire}\ncwub upb 0 {cwire}\ncwd dn 0 {cwire}\ncwdb dnb 0 {cwire}\n"
            "%s%s%s"
            "xb vdd 0 vdd ibcpo ibd ibv bias\nvib ibcpo ibcp 0\nxsd ibd 0 ib_sink\nxsv ibv 0 ib_sink\n"
            "xc vdd 0 up upb dn dnb en hold ic0 ic1 bal0 bal1 bal2 bal3 bal4 bal5 ibcp vcp cp\n"
            "vmeas vcp vctrl 0\n%s"
            "xel vdd 0 early pfd_in_load\n%s"
            ".ic v(vctrl)=0.35 v(xlpf.vc1)=0.35\n"
            ".tran 0.5p %.6e 0 %s uic\n"
            ".control\nrun\nwrdata %s.txt %s\n.endc\n") % (
        TRAN_OPTIONS, SUPPLY_RAMP, _clock_pwl(ref_edges, tref), _clock_pwl(fb_edges, tref),
        _logic("en", "en", en) + _logic("hold", "hold", "0"),
        _logic("ic0", "ic0", _lv(code & 1)) + _bal_lines("")[0], _logic("ic1", "ic1", _lv(code >> 1)),
        _filter_lines(netlist_path),
        _steps(ref_edges, fb_edges, tref, tstop,
               None if max_step == MAX_STEP else spice.spice_number(MAX_STEP), fine_step,
               mid_step, t0), tstop, max_step,
        name, vec)


def _window(c, k, t0):
    """The charge window of reference cycle k of a run whose first edge is T0: from a quarter
    period before its edge on."""
    tref = 1.0 / c["fref"]
    ta = t0 + k * tref - 0.25 * tref
    return ta, ta + tref


def pfd_cp_run(c, netlist_path, folder, dt, t0, code=LOOP_CODE, steps=None):
    """One pfd_cp run at fb - ref = dt (s), first reference edge t0 (s, first_edge), en rising
    before edge EN_EDGE; returns (t, columns dict, charge of each cycle in C). steps:
    _pfd_cp_body's. Raises when the bias current is not settled at the first measured cycle
    (OFF_CYCLE's window: bias_settled)."""
    tref = 1.0 / c["fref"]
    name = "pfd_cp_%s%d_c%d" % ("m" if dt < 0 else "p", int(round(abs(dt) * 1e12)), code)
    en_rise = t0 + (EN_EDGE - 0.5) * tref
    body = _pfd_cp_body(c, name, [dt] * NCYC, en_rise, code, netlist_path=netlist_path,
                        steps=steps, t0=t0)
    _run(c, netlist_path, folder, name, body)
    a = _load(folder, name + ".txt", 20)
    t = a[:, 0]
    cols = {k: a[:, 2 * j + 1] for j, k in enumerate(
        ("i", "up", "dn", "upb", "dnb", "early", "ref", "fb", "vctrl", "ib"))}
    if t[-1] < _window(c, NCYC - 1, t0)[1] - 2e-12:
        raise spice.SimulationError("%s: ended at %g s" % (name, t[-1]))
    bias_settled(t, cols["ib"], _window(c, OFF_CYCLE, t0)[0], _window(c, NCYC - 1, t0), name)
    q = []
    for k in range(NCYC):
        ta, tb = _window(c, k, t0)
        m = (t >= ta) & (t <= tb)
        q.append(float(np.trapezoid(cols["i"][m], t[m])) if m.sum() > 2 else float("nan"))
    return t, cols, q


def bias_settled(t, ib, t_first, final, name="run", tol=BIAS_SETTLE_TOL, span=None):
    """Check that the bias current IB (A, the bias cell's output into the pump) has settled by
    the first measured event T_FIRST (s): its mean over SPAN (s, a quarter of the run's last
    window when None) before T_FIRST within TOL of its mean over the window FINAL = (start, end)
    (s, the run's last cycle). Returns (level at t_first, final level, |error| as a fraction);
    raises SimulationError when it is not settled, when either span holds fewer than 3 points,
    or when a level is not a running bias current (not finite, or not 0.1 uA..1 mA in size)."""
    t = np.asarray(t, dtype=float)
    ib = np.asarray(ib, dtype=float)
    f0, f1 = final
    if span is None:
        span = 0.25 * (f1 - f0)
    if not (t.shape == ib.shape and t.ndim == 1 and span > 0 and f1 > f0 and t_first > span):
        raise spice.SimulationError("%s: bias check on a garbled trace or spans" % name)
    before = (t >= t_first - span) & (t <= t_first)
    last = (t >= f0) & (t <= f1)
    if before.sum() < 3 or last.sum() < 3:
        raise spice.SimulationError("%s: bias check: %d and %d points in its spans" % (
            name, before.sum(), last.sum()))
    lv = float(np.mean(ib[before]))
    fin = float(np.mean(ib[last]))
    if not (math.isfinite(lv) and math.isfinite(fin) and 1e-7 < abs(fin) < 1e-3):
        raise spice.SimulationError("%s: bias current %r, %r A is not a running bias" % (
            name, lv, fin))
    err = abs(lv / fin - 1)
    if not err <= tol:
        raise spice.SimulationError(
            "%s: the bias current is %.2f %% from its final level (%.4g uA) at the first "
            "measured edge (%.3f ns): not settled (at most %.2f %%)" % (
                name, err * 100, fin * 1e6, t_first * 1e9, tol * 100))
    return lv, fin, err


def start_from_bias(bias_start_s, ramp=SUPPLY_RAMP, factor=START_FACTOR, step=START_ROUND):
    """The first reference edge (s) of the decks that measure after the supply's ramp: the ramp
    plus FACTOR times the bias cell's measured start (BIAS_START_S, bias_start_ns of the
    bias_start deck), rounded up to a whole STEP. Raises ValueError on a start that is not a
    finite positive time under 1 us."""
    b = float(bias_start_s)
    if not (math.isfinite(b) and 0 < b < 1e-6):
        raise ValueError("bias start %r s is not a measured start" % (bias_start_s,))
    return math.ceil((ramp + factor * b) / step - 1e-9) * step


def first_edge(c, netlist_path, folder):
    """(t0, bias figures): the first reference edge (s) of the pfd_cp and early decks, from the
    bias cell's start that the bias_start deck measures here (start_from_bias), and that deck's
    figures (bench_bias). Raises Fail or SimulationError when the bias does not start."""
    res = bench_bias(c, netlist_path, folder)
    t0 = start_from_bias(res["bias_start_ns"] * 1e-9)
    return t0, res


def _pulses(c, t, cols, t0):
    vdd = c["vdd"]
    ta = _window(c, EN_EDGE, t0)[0]
    tb = _window(c, NCYC - 1, t0)[1]
    w = {}
    for k in ("up", "dn"):
        w[k] = pulse_widths(t, cols[k], vdd, ta, tb)
        w[k + "b"] = pulse_widths(t, vdd - cols[k + "b"], vdd, ta, tb)
    need = NCYC - EN_EDGE - 1
    if min(len(x) for x in w.values()) < need:
        raise spice.SimulationError("up/dn pulses missing at zero phase error: %s" % (
            {k: len(x) for k, x in w.items()}))
    return w


def pfd_pulse(c, netlist_path, folder, t0=None):
    """Up/dn pulse width at zero phase error (s): the mean of the up and dn pulses. t0: the
    first reference edge (first_edge's; measured here when None)."""
    if t0 is None:
        t0 = first_edge(c, netlist_path, folder)[0]
    t, cols, _ = pfd_cp_run(c, netlist_path, folder, 0.0, t0, steps=PULSE_STEPS)
    w = _pulses(c, t, cols, t0)
    return float(0.5 * (w["up"].mean() + w["dn"].mean()))


# ------------------------------------------------------------------------------ early
def _early_run(c, netlist_path, folder, name, advances, t0):
    """One run of the PFD (driving the pump and filter), first reference edge t0, in which cycle
    EARLY_START + j has fb advance advances[j]; returns [(advance measured at the pins, early
    read at the falling ref edge)]. Raises when the bias is not settled at the first measured
    cycle (bias_settled)."""
    tref = 1.0 / c["fref"]
    offs = [0.0] * EARLY_START + [-x for x in advances]
    body = _pfd_cp_body(c, name, offs, None, save_all=False, netlist_path=netlist_path,
                        steps=EARLY_STEPS, t0=t0)
    _run(c, netlist_path, folder, name, body)
    a = _load(folder, name + ".txt", 8)
    t, early, ref, fb, ib = a[:, 0], a[:, 1], a[:, 3], a[:, 5], a[:, 7]
    ncyc = EARLY_START + len(advances)
    bias_settled(t, ib, _window(c, EARLY_START, t0)[0], _window(c, ncyc - 1, t0), name)
    vdd = c["vdd"]
    rr = crossings(t, ref, vdd / 2, True)
    fr = crossings(t, fb, vdd / 2, True)
    out = []
    for j, advance in enumerate(advances):
        k = EARLY_START + j
        tk = t0 + k * tref
        r = rr[np.abs(rr - tk) < 0.25 * tref]
        f = fr[np.abs(fr - tk) < 0.25 * tref]
        if len(r) != 1 or len(f) != 1:
            raise spice.SimulationError("%s: cycle %d has %d ref and %d fb edges" % (
                name, k, len(r), len(f)))
        e = float(np.interp(tk + 0.5 * tref + 0.1e-9, t, early)) / vdd
        if 0.2 < e < 0.8:
            raise spice.SimulationError("%s: early is not a logic level (%g of vdd) at cycle %d" % (
                name, e, k))
        out.append((float(r[0] - f[0]), e > 0.5))
    return out


def _bracket(res):
    """(highest advance that read 0, lowest advance that read 1) of a run's sorted (advance, early)
    pairs; raise when early does not flip in the run or its mixed zone (advances where 0 and 1
    alternate, as the element resolves near a tie) is wider than EARLY_MIXED_MAX."""
    zeros = [x for x, e in res if not e]
    ones = [x for x, e in res if e]
    if not zeros or not ones:
        raise spice.SimulationError("early does not flip between %.2f and %.2f ps of fb advance" % (
            res[0][0] * 1e12, res[-1][0] * 1e12))
    hi0, lo1 = max(zeros), min(ones)
    if hi0 - lo1 > EARLY_MIXED_MAX:
        raise spice.SimulationError("early is not monotonic in the fb advance: %s" % (
            ["%.2f ps:%d" % (x * 1e12, e) for x, e in res]))
    return hi0, lo1


def early_search(c, netlist_path, folder, t0):
    """The early threshold's search (first reference edge t0 of each run): a list of runs, each a
    sorted list of (pin advance, early)."""
    lo, hi = EARLY_SPAN
    runs = []
    rng = np.random.default_rng(7)          # the order of the advances in a run (fixed seed)
    for r in range(EARLY_RUNS):
        advances = list(np.linspace(lo, hi, EARLY_SCAN))
        order = list(rng.permutation(len(advances)))
        res = _early_run(c, netlist_path, folder, "pfd_early_%d" % r, [advances[i] for i in order],
                         t0)
        res.sort()
        runs.append(res)
        hi0, lo1 = _bracket(res)
        a, b = min(hi0, lo1), max(hi0, lo1)
        step = (hi - lo) / (EARLY_SCAN - 1)
        if hi0 < lo1:                         # a clean flip: the next run spans the bracket
            lo, hi = a, b
        else:                                 # a mixed zone: the next run spans it and a step
            lo, hi = a - step, b + step
    return runs


def _threshold(runs):
    """(threshold, uncertainty): the middle of the last run's flip, and the width of its
    bracket or mixed zone."""
    hi0, lo1 = _bracket(runs[-1])
    return 0.5 * (hi0 + lo1), abs(lo1 - hi0)


def early_threshold(c, netlist_path, folder, t0=None):
    """fb advance (s, + = fb before ref) at which early flips: see the module's text. t0: the
    first reference edge (first_edge's; measured here when None)."""
    if t0 is None:
        t0 = first_edge(c, netlist_path, folder)[0]
    return float(_threshold(early_search(c, netlist_path, folder, t0))[0])


# ------------------------------------------------------------------------------ bias
def rnorm(current, rscale):
    """An output current of the bias cell times the corner's resistor scale (rscale): the cell's
    current is I = V / (R rscale) with V nearly constant over the corners and crossings
    (circuits/bias.sp), so this is the current it would give with its resistor at the nominal
    value, the same at every corner where the cell works as designed. Raises ValueError on a
    current that is not positive or an rscale that is not a positive finite number."""
    current, rscale = float(current), float(rscale)
    if not (math.isfinite(current) and current > 0):
        raise ValueError("rnorm: current %r" % (current,))
    if not (math.isfinite(rscale) and rscale > 0):
        raise ValueError("rnorm: rscale %r" % (rscale,))
    return current * rscale


def bench_bias(c, netlist_path, folder):
    body = """.option method=trap
vs vs0 0 pwl(0 0 0.2n 0 1.2n {vdd})
rs vs0 vdd 1
ven en0 0 pwl(0 0 0.2n 0 1.2n {vdd} 30n {vdd} 30.1n 0 45n 0 45.1n {vdd})
rven en0 en 100
xb vdd 0 en a b c bias
vma a a1 0
vmb b b1 0
vmc c c1 0
xl1 a1 0 ib_sink
xl2 b1 0 ib_sink
xl3 c1 0 ib_sink
.tran 2p 60n 0 20p
.control
run
wrdata bias_start.txt i(vma) i(vmb) i(vmc)
.endc
"""
    _run(c, netlist_path, folder, "bias_start", body)
    a = _load(folder, "bias_start.txt", 6)
    t = a[:, 0]
    cur = [a[:, 1], a[:, 3], a[:, 5]]
    on = (t > 25e-9) & (t < 29.5e-9)
    off = (t > 40e-9) & (t < 44.5e-9)
    re_on = (t > 55e-9) & (t < 59.5e-9)
    res = {}
    for k, nm in enumerate(("cp", "dtc", "vco")):
        res["bias_ua_%s" % nm] = cur[k][on].mean() * 1e6
        res["bias_ua_%s_rnorm" % nm] = rnorm(res["bias_ua_%s" % nm], c["rscale"])
    i0 = cur[0][on].mean()
    away = np.where((np.abs(cur[0] - i0) > 0.02 * abs(i0)) & (t < 30e-9))[0]
    res["bias_start_ns"] = (t[away[-1]] - 0.2e-9) * 1e9 if len(away) else 0.0
    res["bias_off_na"] = max(abs(x[off].mean()) for x in cur) * 1e9
    res["bias_reon_err_pct"] = abs(cur[0][re_on].mean() / i0 - 1) * 100
    if not 1e-6 < i0 < 1e-4:
        raise Fail("bias: output current %g A is not a running reference" % i0)
    if res["bias_start_ns"] > 24.0:
        # the on level is read from 25 ns: a later start leaves no settled level to read
        raise Fail("bias: no start before 24 ns (%.2f ns)" % res["bias_start_ns"])
    return res


# ------------------------------------------------------------------------------ the check
def updn_pct(i_up, i_dn):
    """100 (up - dn) / their mean, %."""
    i_up, i_dn = float(i_up), float(i_dn)
    if not (i_up > 0 and i_dn > 0 and math.isfinite(i_up) and math.isfinite(i_dn)):
        raise spice.SimulationError("pump currents %r, %r are not positive" % (i_up, i_dn))
    return 100.0 * (i_up - i_dn) / (0.5 * (i_up + i_dn))


def reach_figures(updn):
    """The trim's reach from {code: up/down %} holding 0, 31, 32, 33 and 63: the change against
    the mid code at the two ends (codes 0 and 63), the mean step a code over the span, and the
    steps next to the mid code (31 -> 32 and 32 -> 33, where the MSB segment changes over)."""
    need = (0, 31, BAL_MID, 33, (1 << BAL_BITS) - 1)
    missing = [k for k in need if k not in updn]
    if missing:
        raise spice.SimulationError("trim reach: no up/down figure at code(s) %s" % missing)
    mid = updn[BAL_MID]
    lo, hi = updn[0] - mid, updn[(1 << BAL_BITS) - 1] - mid
    return {"cp_trim_lo_pct": lo, "cp_trim_hi_pct": hi,
            "cp_trim_step_pct": (hi - lo) / ((1 << BAL_BITS) - 1),
            "cp_trim_step_below_mid_pct": mid - updn[31],
            "cp_trim_step_above_mid_pct": updn[33] - mid}


def trim_reach(c, netlist_path, folder, code=LOOP_CODE, vctrl=TRIM_VCTRL):
    """The balance trim's reach at the loop's code and TRIM_VCTRL: reach_figures of the pump's
    DC currents at trim codes 0, 31, 32, 33 and 63."""
    updn = {}
    for bal in (0, 31, BAL_MID, 33, (1 << BAL_BITS) - 1):
        iu, idn = pump_currents(c, netlist_path, folder, code, [vctrl], bal,
                                name="cp_trim_c%d_b%02d" % (code, bal))
        updn[bal] = updn_pct(iu[0], idn[0])
    return reach_figures(updn)


def bench_cp(c, netlist_path, folder):
    res = {}
    v = np.round(np.arange(VSWEEP[0], VSWEEP[1] + 1e-9, 0.025), 4)
    k35 = int(np.argmin(np.abs(v - 0.35)))
    loop = (v >= LOOP_VCTRL[0] - 1e-9) & (v <= LOOP_VCTRL[1] + 1e-9)
    mean35 = {}
    rows = []
    for code in CODES:
        iu, idn = (np.array(x) for x in pump_currents(c, netlist_path, folder, code, v))
        rows += [(code, vv, a, b) for vv, a, b in zip(v, iu, idn)]
        sfx = "" if code == 0 else "_c%d" % code
        res["cp_up_ua" + sfx] = iu[k35] * 1e6
        res["cp_dn_ua" + sfx] = idn[k35] * 1e6
        mis = (iu - idn) / (0.5 * (iu + idn)) * 100
        j = int(np.argmax(np.abs(mis) * loop))
        res["cp_mismatch_pct" + sfx] = abs(mis[j])
        res["cp_mismatch_at_v" + sfx] = v[j]
        jj = int(np.argmax(np.abs(mis)))
        res["cp_mismatch_sweep_pct" + sfx] = abs(mis[jj])
        res["cp_min_ua" + sfx] = min(iu[loop].min(), idn[loop].min()) * 1e6
        mean35[code] = 0.5 * (iu[k35] + idn[k35])
    for code in CODES[1:]:
        res["cp_ratio_c%d" % code] = mean35[code] / mean35[0]
    res.update(trim_reach(c, netlist_path, folder))
    # every sweep point, for the loop design (docs/loop_design.md)
    with open(pathlib.Path(folder) / "cp_currents.csv", "w") as fh:
        fh.write("corner,code,vctrl_v,i_up_a,i_dn_a\n")
        for code, vv, a, b in rows:
            fh.write("%s,%d,%.4f,%.6e,%.6e\n" % (c["name"], code, vv, a, b))
    res["cp_hold_v"] = hold_level(c, netlist_path, folder)
    fins = [hold_settle(c, netlist_path, folder, v0) for v0 in (0.15, 0.55)]
    res["cp_hold_spread_mv"] = abs(fins[0][0] - fins[1][0]) * 1e3
    res["cp_hold_tran_err_mv"] = max(abs(f[0] - res["cp_hold_v"]) for f in fins) * 1e3
    res["cp_hold_settle_ns"] = max(f[1] for f in fins) * 1e9
    return res, mean35[LOOP_CODE]


def bench_pfd_cp(c, netlist_path, folder, icp_loop, t0):
    res = {}
    q = {}
    for dt_ps in PHASES_PS:
        t, cols, qk = pfd_cp_run(c, netlist_path, folder, dt_ps * 1e-12, t0)
        q[dt_ps] = qk
        if dt_ps == 0:
            w = _pulses(c, t, cols, t0)
            res["pfd_up_pulse_ps"] = w["up"].mean() * 1e12
            res["pfd_dn_pulse_ps"] = w["dn"].mean() * 1e12
            res["pfd_min_pulse_ps"] = min(x.min() for x in w.values()) * 1e12
            res["pfd_pulse_ps"] = 0.5 * (w["up"].mean() + w["dn"].mean()) * 1e12
            # each output against its complement: rising of one to the falling of the other
            vdd = c["vdd"]
            ta, tb = _window(c, EN_EDGE, t0)[0], _window(c, NCYC - 1, t0)[1]
            sk = []
            for x, y in (("up", "upb"), ("dn", "dnb")):
                rx = crossings(t, cols[x], vdd / 2, True)
                fy = crossings(t, cols[y], vdd / 2, False)
                for tx in rx[(rx > ta) & (rx < tb)]:
                    sk.append(np.min(np.abs(fy - tx)))
            res["pfd_skew_ps"] = max(sk) * 1e12
    settled = {p: float(np.mean([q[p][k] for k in SETTLED])) for p in PHASES_PS}
    # the first pulse after en against the settled one, where the pulse carries charge
    for p in PHASES_PS:
        if not p:
            continue
        tag = ("m" if p < 0 else "p") + str(abs(p))
        res["cp_first_pulse_pct_" + tag] = (q[p][EN_EDGE] / settled[p] - 1) * 100
        res["cp_second_pulse_pct_" + tag] = (q[p][EN_EDGE + 1] / settled[p] - 1) * 100
    res["cp_off_q_fc"] = max(abs(q[p][OFF_CYCLE]) for p in PHASES_PS) * 1e15
    res["pfd_q0_fc"] = settled[0] * 1e15
    # gain: settled charge against the phase error (fb - ref); fb late -> up -> + charge
    ps = np.array(PHASES_PS, dtype=float) * 1e-12
    qs = np.array([settled[p] for p in PHASES_PS])
    slopes = [(settled[p] - settled[0]) / (p * 1e-12) for p in PHASES_PS if p]
    res["pfd_gain_ua"] = float(np.mean(slopes)) * 1e6
    res["pfd_gain_spread_pct"] = (max(slopes) - min(slopes)) / np.mean(slopes) * 100
    res["pfd_gain_vs_icp_pct"] = (np.mean(slopes) / icp_loop - 1) * 100
    g, q0 = np.polyfit(ps, qs, 1)
    res["pfd_lock_ps"] = -q0 / g * 1e12            # fb - ref where the charge a cycle is zero
    for p in PHASES_PS:
        res["pfd_q_fc_" + ("m" if p < 0 else "p") + str(abs(p))] = settled[p] * 1e15
    if min(slopes) <= 0:
        raise Fail("pfd_cp: the charge does not grow with the phase error: %s" % slopes)
    return res


def main():
    try:
        c = spice.corner()
    except spice.SimulationError as e:
        print("error: %s" % e, file=sys.stderr)
        return 2
    folder = c["dir"]
    net = c["netlist"]
    out = {}
    fails = []
    t0 = None
    try:
        t0, r = first_edge(c, net, folder)
        out.update(r)
        out["pfd_first_edge_ns"] = t0 * 1e9
    except (spice.SimulationError, Fail, ValueError) as e:
        fails.append("bias: %s" % e)
    icp_loop = None
    try:
        r, icp_loop = bench_cp(c, net, folder)
        out.update(r)
    except (spice.SimulationError, Fail) as e:
        fails.append("cp: %s" % e)
    if icp_loop is not None and t0 is not None:
        try:
            out.update(bench_pfd_cp(c, net, folder, icp_loop, t0))
        except (spice.SimulationError, Fail) as e:
            fails.append("pfd_cp: %s" % e)
    try:
        if t0 is None:
            raise spice.SimulationError("no first edge (the bias cell's start was not measured)")
        runs = early_search(c, net, folder, t0)
        thr, res_ = _threshold(runs)
        out["early_threshold_ps"] = thr * 1e12
        out["early_resolution_ps"] = res_ * 1e12
        if "pfd_lock_ps" in out:
            # lock point as an fb advance: -(fb - ref)
            out["early_minus_lock_ps"] = thr * 1e12 + out["pfd_lock_ps"]
    except spice.SimulationError as e:
        fails.append("early: %s" % e)
    for k, v in out.items():
        if not math.isfinite(v):
            fails.append("%s is not finite" % k)
            continue
        print("%s = %.4g" % (k, v))
    for f in fails:
        print("error: %s" % f, file=sys.stderr)
    if fails:
        print("blocks: %d failure(s)" % len(fails), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
