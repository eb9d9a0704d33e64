#!/usr/bin/env python3
"""Free-running phase noise of the ring oscillator at one band and control voltage: an estimate from
simulated sensitivities and device noise (ngspice has no periodic noise analysis and its devices are
silent in transient), after Hajimiri and Lee's impulse sensitivity function (ISF) theory.

vco_noise(c, netlist_path, folder, band, vctrl) -> {"f_osc_hz", "s_phi_white", "s_phi_flicker"}
  the one-sided phase PSD S_phi(f) = s_phi_white / f^2 + s_phi_flicker / f^3 (rad^2/Hz) at f_osc_hz
  (params["noise"]["vco"] of the loop model). c is benches/spice.corner(); netlist_path a cells
  netlist with vco, phase_buf and bias; every ngspice run goes through spice.run(); raises
  spice.SimulationError when it can't measure.

Method (all schematic, the corner's models and wire loads; the deck is the vco bench's: bias cell,
band bits through lg_drv_band, phase buffers and lane loads; benches/vco.py deck()):
  1. A copy of the vco subcircuit with its virtual ground vsn brought out as a port (the same devices)
     is run from .ic to a steady cycle (run nz_pre, PRE seconds): the period T, the reference edge
     (p0 rising at the middle of its swing) and the node voltages over one cycle.
  2. ISF (run nz_kick): one transient with N_KICK_P charge kicks of Q_P into ring node p0 and
     N_KICK_S kicks of Q_S into vsn, one kick every KICK_SLOT cycles, at phases spread over the cycle
     (vsn's over one eighth of it, its period by the ring's symmetry). Each kick's phase jump comes
     from a least-squares fit of every mid-swing crossing of p0..p7 (an offset for each node and
     edge, one period, and a step at each kick; crossings within GUARD cycles after a kick are left
     out): h = dphi / dq (rad/C), dphi = -2 pi x (edge shift) / T. Ring node p(k) has p0's ISF
     delayed by k/8 cycle.
  3. Device noise (runs nz_op0..): at N_OP instants spread over the cycle, every ring node and vsn is
     held at its voltage by a dc source (the default solver: KLU breaks .noise) and .noise gives each
     device's noise current into those sources at F_NOISE: each device's drain-current PSD at that
     bias point, split into white and 1/f parts (S = W + K/f, least squares over F_NOISE).
     Ring devices (inverters and latch) and footers are weighted by the ISF of their drain and
     source nodes (h_source - h_drain). The bias cell's, the ib diode's and rib's noise reaches the
     ring only as the mirror footer's current through the rib/cibf low-pass; .noise at F_NOISE
     gives that current with the filter in it.
  4. Hajimiri's combination: white sources  S_phi = sum_d <h_d^2 W_d> / (2 pi f)^2 ;
     flicker (and every source slow against f_osc) S_phi = sum_d <h_d sqrt(K_d)>^2 / (f (2 pi f)^2),
     <> the mean over the cycle (for the devices related by the ring's eight-fold symmetry, the mean
     over all of them, N_OP x 8 phases). The filtered bias noise B(f) (a 1/f^2 term falling faster
     above the filter's pole) is added to the flicker term as B(1 MHz) x 1 MHz / f^3: equal at
     1 MHz, half the loop's lowest bandwidth, and above it at higher offsets, where the loop
     passes the VCO's noise. (Matched at 2 MHz instead, the two-term form gave 2.06 ps for the
     VCO alone in a 2 MHz loop against 2.31 ps from the filtered spectrum itself, tt lock point:
     docs/notes/vco-power.md.)

Run standalone (python3 benches/noise_vco.py, with the SIGNOFF_* variables as signoff sets them) it
measures the vco bench's lock point (found by a short tuning sweep) and prints f_osc_ghz,
s_phi_white, s_phi_flicker, l_1mhz_dbc (S_phi(1 MHz) / 2 in dBc/Hz), corner_khz (the 1/f^3
corner), jitter_vco_ps_bw2 and _bw6 (the VCO's noise alone through a 2 or 6 MHz loop, loop_jitter:
a sizing view, not the jitter row), and the split by source.
VCO_BAND and VCO_VCTRL (a lock point given, both set) are study switches (benches/study.py), read
in study_lock_point alone: under signoff (SIGNOFF_DIR set and not empty) either one set, even
empty, is refused before any run and before anything is written, naming it. main needs SIGNOFF_DIR
(spice.corner), so a standalone run now refuses them; outside signoff study_lock_point returns
them. vco_noise, which bench model takes, reads neither.
CPU: 48 kicks in about 27 ns of transient at 1 ps, a 3 ns steady-cycle run at 1 ps, 5 .noise
runs: 107 s of ngspice at tt on a loaded machine (docs/notes/model-bench-cpu.md); 140 to 150 s a
point in the model bench at tt with its three points (band 7 at 0.250, 0.353 and 0.500 V) beside
the DTC's code runs. The steady-cycle run also gives the VCO's and the phase buffers' supply
power (supply_power, in DETAIL), which the model bench prints beside the jitter.
"""
import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from benches import spice  # noqa: E402
from benches import study  # noqa: E402
from benches import vco as vco_bench  # noqa: E402

STUDY_SWITCHES = ("VCO_BAND", "VCO_VCTRL")   # refused under signoff (benches/study.py)

PRE = 3.0e-9              # steady-cycle run (the ring settles from .ic in about 1.5 ns)
T_START = 2.0e-9          # first kick slot starts after this
N_KICK_P = 32             # kicks into p0
N_KICK_S = 16             # kicks into vsn
KICK_SLOT = 2             # cycles a kick
GUARD = 1.0               # cycles after a kick left out of the fit
Q_P = 1e-15               # charge of a p0 kick (about 1 % of the node's swing charge)
Q_S = 1e-15               # charge of a vsn kick
KICK_W = 6e-12            # triangular kick, base width
KICK_TSTEP = KICK_W / 6   # the kick deck's time step (and its largest)
KICK_TSTEP_RETRY = KICK_W / 8   # the step of the rerun of a kick deck that stopped with
                          # 'timestep too small' at KICK_TSTEP (docs/notes/vco-kick-step.md)
KICK_TSTEP_RETRY2 = KICK_W / 12  # and of the second rerun, where that stopped too
                          # (docs/notes/crossings-step-stops.md)
N_OP = 5                  # noise operating points over the cycle
F_NOISE = (1e5, 1e6, 1e7, 1e8)
W_VSN = 10.0              # weight of vsn's holding-source current in the .noise output
# (ring node p(k): 1 + k): every element between two held nodes sees a weight difference that is
# not zero, so that its own PSD is its output PSD over that difference squared
F_BIAS_REF = 1e6          # the filtered bias noise is matched here (docstring, 4.)


def isf_netlist(netlist_path, folder, tag="nz_"):
    """The cells netlist plus a copy of vco named vco_isf with vsn as a last port, written as
    TAG + cells_isf.spice in FOLDER."""
    text = pathlib.Path(netlist_path).read_text()
    m = re.search(r"^\.subckt\s+vco\s+([^\n]*)\n(.*?)^\.ends[^\n]*\n", text, re.M | re.S | re.I)
    if not m:
        raise spice.SimulationError("no vco subcircuit in %s" % netlist_path)
    if not re.search(r"\bvsn\b", m.group(2)):
        raise spice.SimulationError("the vco subcircuit has no node vsn")
    copy = ".subckt vco_isf %s vsn\n%s.ends vco_isf\n" % (m.group(1).strip(), m.group(2))
    path = pathlib.Path(folder) / (tag + "cells_isf.spice")
    path.write_text(text + "\n" + copy)
    return path, m.group(2)


def devices(body):
    """(name, drain, gate, source, model, nfin) of every transistor and (name, a, b) of every
    resistor."""
    tr, res = [], []
    for line in body.splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0][0] in "nNmM" and len(f) >= 6:
            tr.append((f[0].lower(), f[1].lower(), f[2].lower(), f[3].lower(), f[5].lower(),
                       " ".join(x for x in f[6:] if x.startswith("nfin"))))
        elif f[0][0] in "rR":
            res.append((f[0].lower(), f[1].lower(), f[2].lower()))
    return tr, res


def kick_deck(c, cells, name, band, vctrl, tstop, kicks, save, tstep=KICK_TSTEP):
    """The vco bench's deck with vco_isf in place of vco and the kick sources added, at time
    step tstep (its largest)."""
    # A 1 ps step (the vco bench's is 2 ps) resolves each 6 ps kick with six steps: with three, the
    # trapezoidal rule stopped with "timestep too small" at a kick's peak in the doubled-wire run
    # at tt, band 7 (docs/notes/vco-kick-step.md).
    d = vco_bench.deck(c, cells, name, band, [vctrl], tstop, save=save, tstep=tstep)
    ph = " ".join("p%d" % k for k in range(8))
    inst = "%s vco\n" % ph
    if inst not in d:
        raise spice.SimulationError("vco bench deck has no vco instance line")
    d = d.replace(inst, "%s vsn vco_isf\n" % ph)
    extra = ["cvsn_port vsn 0 {cwire}"]
    for node, src in (("p0", "ikp"), ("vsn", "iks")):
        pts = ["0 0"]
        for (nd, t0, q) in kicks:
            if nd != node:
                continue
            ipk = 2.0 * q / KICK_W
            pts.append("%.6e 0 %.6e %.6e %.6e 0" % (t0, t0 + KICK_W / 2, ipk, t0 + KICK_W))
        pts = [pts[0]] + ["+ " + p for p in pts[1:]]
        if len(pts) > 1:
            extra.append("%s 0 %s pwl(%s\n+ )" % (src, node, "\n".join(pts)))
    return d.replace(".control\n", "\n".join(extra) + "\n.control\n", 1)


def fit_jumps(cross, kick_t, period, guard):
    """Least-squares phase jumps.

    cross: list of (type, time) for every crossing (type: any hashable, one per node and edge);
    kick_t: kick times (sorted); period: an estimate of T. Model: t = a_type + n T +
    sum_i J_i [t > kick_i + guard T]; crossings within guard T after a kick are dropped.
    Returns (J list, T, rms residual, {type: a_type})."""
    kick_t = np.asarray(kick_t, dtype=float)
    keep = []                 # (type, cycle number, time)
    last = {}
    for typ, t in sorted(cross, key=lambda x: x[1]):
        if ((t > kick_t) & (t < kick_t + guard * period)).any():
            continue
        # cycle number from the last kept crossing of the same type: between two of them lies
        # at most one kick's jump, far under half a period
        n = 0 if typ not in last else last[typ][0] + int(round((t - last[typ][1]) / period))
        if typ in last and n == last[typ][0]:
            raise spice.SimulationError("fit_jumps: two crossings of one kind in a cycle")
        last[typ] = (n, t)
        keep.append((typ, n, t))
    if len(keep) < len(kick_t) + 20:
        raise spice.SimulationError("fit_jumps: too few crossings (%d) for %d kicks"
                                    % (len(keep), len(kick_t)))
    types = sorted({k for k, _, _ in keep}, key=str)
    rows, rhs = [], []
    nt, nk = len(types), len(kick_t)
    for typ, n, t in keep:
        r = np.zeros(nt + 1 + nk)
        r[types.index(typ)] = 1.0
        r[nt] = n
        r[nt + 1:] = (t > kick_t + guard * period).astype(float)
        rows.append(r)
        rhs.append(t)
    a = np.array(rows)
    b = np.array(rhs)
    sol, *_ = np.linalg.lstsq(a, b, rcond=None)
    resid = b - a @ sol
    for col in range(nt + 1, nt + 1 + nk):
        if not a[:, col].any() or a[:, col].all():
            raise spice.SimulationError("fit_jumps: a kick with no crossing before or after it")
    return (list(sol[nt + 1:]), float(sol[nt]), float(np.sqrt(np.mean(resid ** 2))),
            {k: float(sol[i]) for i, k in enumerate(types)})


def periodic_interp(theta, values, x, period=1.0):
    """Linear interpolation of samples (theta, values) of a function of period PERIOD at x."""
    th = np.mod(np.asarray(theta, dtype=float), period)
    order = np.argsort(th)
    th, v = th[order], np.asarray(values, dtype=float)[order]
    th = np.concatenate([th[-1:] - period, th, th[:1] + period])
    v = np.concatenate([v[-1:], v, v[:1]])
    return np.interp(np.mod(x, period), th, v)


def read_raw(path):
    """Names and values (points x variables) of an ASCII ngspice raw file."""
    text = pathlib.Path(path).read_text(errors="replace")
    head, sep, body = text.partition("Values:")
    if not sep:
        raise spice.SimulationError("%s: no values" % path)
    names = []
    invars = False
    for line in head.splitlines():
        if line.startswith("Variables:"):
            invars = True
            continue
        if invars:
            f = line.split()
            if len(f) >= 2 and f[0].isdigit():
                names.append(f[1])
    tok = body.split()
    nv = len(names)
    if nv == 0 or len(tok) % (nv + 1):
        raise spice.SimulationError("%s: garbled values" % path)
    vals = np.array(tok, dtype=float).reshape(-1, nv + 1)[:, 1:]
    return names, vals


def op_deck(c, cells, name, band, vctrl, volts):
    """DC deck: bias, band drivers, vco_isf with p0..p7 and vsn held at VOLTS; .noise of the
    weighted sum of the holding sources' currents."""
    vdd = c["vdd"]
    bits = [(band >> j) & 1 for j in range(4)]
    lines = [
        "vco noise operating point %s" % name,
        ".include %s" % c["header"],
        ".include %s" % cells,
        ".include %s" % (spice.ROOT / "benches" / "drivers.sp"),
        "vsup vdd 0 %g" % vdd,
        "ven en 0 %g" % vdd,
        "xbias vdd 0 en ib_cp ib_dtc ib_vco bias",
        # the bias cell's core at its own operating point (benches/spice.py bias_levels)
        spice.bias_nodeset("xbias", vdd, spice.bias_levels(c, cells)),
        "vcp_sink ib_cp 0 0",
        "vdtc_sink ib_dtc 0 0",
        "vctrl vctrl 0 dc %g ac 1" % vctrl,
    ]
    for j in range(4):
        lines += ["vbin%d bin%d 0 %g" % (j, j, vdd * bits[j]),
                  "xbd%d vdd 0 bin%d b%d lg_drv_band" % (j, j, j)]
    lines.append("xvco vdd 0 vctrl b0 b1 b2 b3 ib_vco %s vsn vco_isf"
                 % " ".join("p%d" % k for k in range(8)))
    for k in range(8):
        lines.append("vf%d p%d 0 %.6f" % (k, k, volts[k]))
    lines.append("vfs vsn 0 %.6f" % volts[8])
    chain = ["nzo"] + ["nz%d" % k for k in range(1, 9)] + ["0"]
    for k in range(8):
        lines.append("hs%d %s %s vf%d %g" % (k, chain[k], chain[k + 1], k, 1.0 + k))
    lines.append("hs8 %s 0 vfs %g" % (chain[8], W_VSN))
    fl = F_NOISE
    lines += [
        ".control",
        "set filetype=ascii",
        "noise v(nzo) vctrl dec 1 %g %g 1" % (fl[0], fl[-1]),
        "setplot noise1",
        "write %s.raw" % name,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def split_wk(freqs, psd):
    """W and K of S(f) = W + K/f, least squares relative to S over the given frequencies."""
    f = np.asarray(freqs, dtype=float)
    s = np.asarray(psd, dtype=float)
    if np.any(s <= 0):
        return 0.0, 0.0
    a = np.stack([np.ones_like(f), 1.0 / f], axis=1) / s[:, None]
    sol, *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
    return max(float(sol[0]), 0.0), max(float(sol[1]), 0.0)


def stack_nodes(trans, held):
    """Inner nodes of two-device stacks (a longer gate drawn as two gates in series): a node, not
    held and not a rail, on the drain or source of exactly two transistors with one gate, and on
    no gate. Returns {inner node: {device: the other device's outer node}}. Raises
    SimulationError when two transistors of different gates meet at such a node."""
    ds, gates = {}, set()
    for name, d, g_, s_, _model, _nfin in trans:
        gates.add(g_)
        for n in (d, s_):
            ds.setdefault(n, []).append((name, d, g_, s_))
    out = {}
    for n, devs in ds.items():
        if n in held or n in gates or len(devs) != 2 or n in ("vdd", "vss", "0"):
            continue
        (a, da, ga, sa), (b, db, gb, sb) = devs
        if a == b:
            continue              # one device with source and drain on the node (a capacitor)
        if ga != gb:
            raise spice.SimulationError("node %s joins %s and %s of different gates" % (n, a, b))
        if (da == n) == (db == n):
            raise spice.SimulationError("node %s is the drain (or the source) of both %s and %s"
                                        % (n, a, b))
        out[n] = {a: sb if db == n else db, b: sa if da == n else da}
    return out


def stack_elements(trans, held):
    """Each transistor as (name, drain, source, model, nfin, class drain, class source) with a
    stack's inner node replaced by the stack's other outer node. The inner node is not held: a
    device's noise current between it and an outer node divides between the two channels and
    reaches the held nodes as a current between the stack's outer nodes (.noise computes the
    division), so its weight difference and ISF are those of the outer nodes. Its class names the
    inner node "stack", so that the drain-side and the source-side devices of the eight ring
    inverters are two classes."""
    inner = stack_nodes(trans, held)
    out = []
    for name, d, _g, s_, model, nfin in trans:
        dk, sk = d, s_
        if d in inner:
            d, dk = inner[d][name], "stack"
        if s_ in inner:
            s_, sk = inner[s_][name], "stack"
        if dk == sk == "stack":
            raise spice.SimulationError("%s: a stack's inner node on both terminals" % name)
        out.append((name, d, s_, model, nfin, dk, sk))
    return out


def node_isf(node, theta, h_p0, h_vsn):
    """ISF (rad/C) of a node at phase theta (cycles after p0's rising edge)."""
    m = re.fullmatch(r"p([0-7])", node)
    if m:
        return float(h_p0(theta - int(m.group(1)) / 8.0))
    if node == "vsn":
        return float(h_vsn(theta))
    return 0.0


def combine(samples, classes):
    """Hajimiri's sums. samples: dict device -> list of (h, W, K) over the operating points;
    classes: dict device -> class key (devices related by the ring's symmetry share a key).
    Returns (sum <h^2 W>, sum over classes n_c <h sqrt K>_c^2), both in rad^2/s per Hz units
    before the 1/(2 pi f)^2."""
    white = 0.0
    by_class = {}
    for dev, pts in samples.items():
        white += float(np.mean([h * h * w for h, w, _ in pts]))
        by_class.setdefault(classes[dev], []).append(pts)
    flick = 0.0
    for devs in by_class.values():
        cmean = float(np.mean([h * math.sqrt(k) for pts in devs for h, _, k in pts]))
        flick += len(devs) * cmean * cmean
    return white, flick


def vco_noise(c, netlist_path, folder, band, vctrl, detail=None, op_workers=4):
    """Free-running phase noise at (band, vctrl): {"f_osc_hz", "s_phi_white", "s_phi_flicker"}
    (one-sided S_phi(f) = s_phi_white/f^2 + s_phi_flicker/f^3, rad^2/Hz). An estimate from
    simulated sensitivities (ISF from charge kicks) and device noise (.noise at bias points of the
    cycle); see the module docstring. DETAIL, a dict, receives the parts, and the supply power of
    the VCO and of the phase buffers over the steady cycle's whole periods (p_vco_w, p_buf_w:
    supply_power). op_workers: the .noise runs at once (a caller with its own pool of runs, the
    model bench, gives 1, so that one call is one ngspice run at a time)."""
    folder = pathlib.Path(folder)
    vdd = c["vdd"]
    # run names carry the point, so that several points can share a folder
    tag = "nz_b%02d_v%04d_" % (band, round(vctrl * 1e4))
    cells, body = isf_netlist(netlist_path, folder, tag)
    nodes = ["p%d" % k for k in range(8)] + ["vsn"]

    # 1. steady cycle
    pre = tag + "pre"
    spice.run(folder, pre, kick_deck(c, cells, pre, band, vctrl, PRE, [], tuple(nodes)))
    t, cols = vco_bench.load(folder, pre, 9)
    tail = t > PRE / 2
    mid = [0.5 * (w[tail].min() + w[tail].max()) for w in cols[:8]]
    if min(w[tail].max() - w[tail].min() for w in cols[:8]) < 0.5 * vdd:
        raise spice.SimulationError("nz_pre: the ring does not swing")
    r0 = vco_bench.crossings(t, cols[0], mid[0])
    r0 = r0[r0 > PRE / 2]
    if len(r0) < 3:
        raise spice.SimulationError("nz_pre: too few cycles")
    period = float(np.mean(np.diff(r0)))
    ref = float(r0[-1])
    p_vco, p_buf = supply_power(t, cols[9], cols[10], r0, vdd)

    # 2. kicks
    # phases in a scrambled order (a drift of the ring's phase over the run must not line up with
    # them), charges of alternating sign (so that the jumps do not add up)
    kp = [("p0", ((7 * i) % N_KICK_P + 0.5) / N_KICK_P, Q_P * (-1) ** i) for i in range(N_KICK_P)]
    ks = [("vsn", (i % 8) / 8.0 + ((5 * i) % N_KICK_S + 0.5) / (8.0 * N_KICK_S), Q_S * (-1) ** i)
          for i in range(N_KICK_S)]
    slots = []                # the two nodes' kicks interleaved
    while kp or ks:
        for src in (kp, kp, ks):
            if src:
                slots.append(src.pop(0))
    n0 = math.ceil((T_START - ref) / period)
    kicks = []
    for m, (node, th, q) in enumerate(slots):
        kicks.append((node, ref + (n0 + KICK_SLOT * m + th) * period - KICK_W / 2, q))
    tstop = ref + (n0 + KICK_SLOT * len(slots) + 1.5) * period
    kname, kick_step = run_kicks(folder, tag, lambda name, step: kick_deck(
        c, cells, name, band, vctrl, tstop, kicks, tuple(nodes[:8]), tstep=step))
    t, cols = vco_bench.load(folder, kname, 8)
    cross = []
    for k in range(8):
        for rising in (True, False):
            for x in vco_bench.crossings(t, cols[k], mid[k], rising):
                if x > T_START - 0.5 * period:
                    cross.append(((k, rising), float(x)))
    kick_c = [t0 + KICK_W / 2 for _, t0, _ in kicks]
    jumps, per_fit, rms, offs = fit_jumps(cross, kick_c, period, GUARD)
    a0 = offs[(0, True)]      # p0's rising edges before the first kick: a0 + n T
    th_p, h_p, th_s, h_s = [], [], [], []
    for i, ((node, _, q), kc) in enumerate(zip(kicks, kick_c)):
        shift = sum(jumps[:i])
        theta = np.mod((kc - (a0 + shift)) / per_fit, 1.0)
        h = -2.0 * math.pi * jumps[i] / per_fit / q
        (th_p if node == "p0" else th_s).append(theta)
        (h_p if node == "p0" else h_s).append(h)

    def h_p0(x):
        return periodic_interp(th_p, h_p, x)

    def h_vsn(x):
        return periodic_interp(np.mod(th_s, 0.125), h_s, x, 0.125)

    # 3. device noise at N_OP points of the steady cycle (from the pre-run)
    t, cols = vco_bench.load(folder, pre, 9)
    ops = []
    for j in range(N_OP):
        tj = ref - period + j * period / N_OP
        ops.append(((tj - (ref - period)) / period, [float(np.interp(tj, t, w)) for w in cols[:9]]))

    def one_op(j):
        name = tag + "op%d" % j
        spice.run(folder, name, op_deck(c, cells, name, band, vctrl, ops[j][1]))
        return read_raw(folder / (name + ".raw"))

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(op_workers, N_OP))) as ex:
        raws = list(ex.map(one_op, range(N_OP)))

    trans, res = devices(body)
    weight = {"vsn": W_VSN}
    for k in range(8):
        weight["p%d" % k] = 1.0 + k

    def kind(n):
        return "ring" if re.fullmatch(r"p[0-7]", n) else n

    held = [n for n in weight]
    # elements between held nodes: (noise vector, drain or first node, source or second, class)
    elems, slow = [], []
    for name, d, s_, model, nfin, dk, sk in stack_elements(trans, held):
        key = "onoise_n.xvco.%s" % name
        if d == s_:
            continue              # band capacitors: source and drain on one band line
        if d in held or s_ in held:
            elems.append((key, d, s_, (model, nfin, kind(dk), kind(sk))))
        else:
            slow.append(key)      # the ib diode: reaches the ring through the mirror's gate
    for name, a, b in res:
        key = "onoise_r.xvco.%s" % name
        if a in held or b in held:
            elems.append((key, a, b, ("resistor", kind(a), kind(b))))
        else:
            slow.append(key)      # rib
    samples, classes = {}, {}
    bias_pts = []
    for (theta, _), (names, vals) in zip(ops, raws):
        idx = {n.lower(): i for i, n in enumerate(names)}
        fr = vals[:, idx["frequency"]]
        if len(fr) != len(F_NOISE):
            raise spice.SimulationError("nz_op: %d noise frequencies, expected %d"
                                        % (len(fr), len(F_NOISE)))
        for key, d, s_, cls in elems:
            if key not in idx:
                raise spice.SimulationError("nz_op: no noise of %s" % key)
            w = weight.get(d, 0.0) - weight.get(s_, 0.0)
            psd = (vals[:, idx[key]] / w) ** 2
            wn, kn = split_wk(fr, psd)
            # a current from d to s inside the element takes charge from d and gives it to s
            h = node_isf(s_, theta, h_p0, h_vsn) - node_isf(d, theta, h_p0, h_vsn)
            samples.setdefault(key, []).append((h, wn, kn))
            classes[key] = cls
        keys = slow + [k for k in idx if re.fullmatch(r"onoise_[a-z]\.xbias\.[^_]+", k)]
        if len(keys) < 3:
            raise spice.SimulationError("nz_op: the bias cell's noise is missing")
        bias = np.zeros(len(fr))
        for key in keys:
            if key not in idx:
                raise spice.SimulationError("nz_op: no noise of %s" % key)
            bias += (vals[:, idx[key]] / W_VSN) ** 2
        bias_pts.append((theta, bias))
    white, flick = combine(samples, classes)
    # bias noise, coherent with the vsn ISF (it is slow against the cycle)
    b_f = []
    for fi in range(len(F_NOISE)):
        cm = np.mean([-node_isf("vsn", th, h_p0, h_vsn) * math.sqrt(b[fi]) for th, b in bias_pts])
        b_f.append(cm * cm)
    lf = np.log(np.array(F_NOISE))
    lb = np.log(np.maximum(np.array(b_f), 1e-300))
    b_ref = float(np.exp(np.interp(math.log(F_BIAS_REF), lf, lb)))
    s_white = white / (4 * math.pi ** 2)
    s_flick = flick / (4 * math.pi ** 2)
    s_bias = b_ref * F_BIAS_REF / (4 * math.pi ** 2)
    if not (s_white > 0 and math.isfinite(s_white) and math.isfinite(s_flick)):
        raise spice.SimulationError("vco_noise: no usable noise figures")
    if detail is not None:
        detail.update({
            "period_s": per_fit, "fit_rms_s": rms, "kick_tstep_s": kick_step,
            "isf_p0": list(zip(th_p, h_p)), "isf_vsn": list(zip(th_s, h_s)),
            "s_white_dev": s_white, "s_flicker_dev": s_flick, "s_flicker_bias": s_bias,
            "p_vco_w": p_vco, "p_buf_w": p_buf,
            "bias_f": [x / (4 * math.pi ** 2) for x in b_f],
            "by_class": {str(k): v for k, v in _by_class(samples, classes).items()},
        })
    return {"f_osc_hz": 1.0 / per_fit, "s_phi_white": s_white,
            "s_phi_flicker": s_flick + s_bias}


def run_kicks(folder, tag, make, run=None):
    """Run the kick deck (make(name, step) gives its text) at KICK_TSTEP; if that run stops with
    'timestep too small', run it once more, as TAG + 'kick_fine', at KICK_TSTEP_RETRY, and if
    that stops too, as TAG + 'kick_fine2', at KICK_TSTEP_RETRY2. Returns (the name of the run
    whose waveform holds, its step). Any other failure, or a stop of the last rerun too, raises
    SimulationError. Each rerun is the same deck at a finer step: at tt, band 7, vctrl 0.25 V
    the 1 ps deck stopped at a kick into vsn (12.68 ns) with the trapezoidal rule, with Gear and
    without KLU alike, and ran to its end at 0.75 ps (docs/notes/vco-kick-step.md); at the
    typical and the fast process's 105 C, 0.665 V crossings the 0.75 ps deck stopped at a kick
    into p0 and ran to its end at 0.5 ps (docs/notes/crossings-step-stops.md)."""
    run = spice.run if run is None else run
    steps = ((tag + "kick", KICK_TSTEP), (tag + "kick_fine", KICK_TSTEP_RETRY),
             (tag + "kick_fine2", KICK_TSTEP_RETRY2))
    for j, (name, step) in enumerate(steps):
        try:
            run(folder, name, make(name, step))
            return name, step
        except spice.SimulationError as e:
            if j + 1 == len(steps) or "timestep too small" not in str(e).lower():
                raise


def supply_power(t, i_vco, i_buf, edges, vdd):
    """Mean supply power (W) of the VCO and of the phase buffers, each vdd times the mean of the
    current that its source delivers (ngspice's branch current flows into the source's + node,
    so the delivered current is -i) over the whole periods between the first and last of EDGES
    (p0's rising edges of the steady cycle). Raises SimulationError for fewer than two edges
    or a source that delivers no current."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise spice.SimulationError("supply_power: fewer than two edges")
    t = np.asarray(t, dtype=float)
    grid = np.linspace(edges[0], edges[-1], 4001)
    out = []
    for i in (i_vco, i_buf):
        p = -vdd * float(np.mean(np.interp(grid, t, np.asarray(i, dtype=float))))
        if not (math.isfinite(p) and p > 0):
            raise spice.SimulationError("supply_power: %g W delivered" % p)
        out.append(p)
    return tuple(out)


def _by_class(samples, classes):
    out = {}
    for key in set(classes.values()):
        sub = {d: p for d, p in samples.items() if classes[d] == key}
        w, f = combine(sub, {d: key for d in sub})
        out[key] = (w / (4 * math.pi ** 2), f / (4 * math.pi ** 2))
    return out


def loop_jitter(s_white, s_flicker, f_osc, f_bw, zeta=0.8, f_lo=1e4, f_hi=1e8):
    """rms jitter (s) of the output from the VCO's noise alone, high-passed by a type-II
    second-order loop, |1 - H|^2 = f^4 / ((fn^2 - f^2)^2 + (2 zeta fn f)^2), whose -3 dB bandwidth
    is f_bw, integrated from f_lo to f_hi: a sizing view, not the model's sum."""
    x = 1 + 2 * zeta ** 2
    fn = f_bw / math.sqrt(x + math.sqrt(x * x + 1))
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), 2000)
    s = s_white / f ** 2 + s_flicker / f ** 3
    hp = f ** 4 / ((fn ** 2 - f ** 2) ** 2 + (2 * zeta * fn * f) ** 2)
    y = s * hp
    var = float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(f)))
    return math.sqrt(var) / (2 * math.pi * f_osc)


def study_lock_point(environ=None):
    """The lock point a study sets: (band, vctrl) from VCO_BAND and VCO_VCTRL when both are set
    and not empty, else None (main then finds it by the vco bench's tuning sweep). The one place
    the bench reads them: under signoff (SIGNOFF_DIR set and not empty in ENVIRON, default
    os.environ) either one set, even to an empty string, raises study.StudyRefused naming it."""
    env = os.environ if environ is None else environ
    study.refuse_under_signoff(STUDY_SWITCHES, env)
    if env.get("VCO_BAND") and env.get("VCO_VCTRL"):
        return int(env["VCO_BAND"]), float(env["VCO_VCTRL"])
    return None


def main():
    point = study_lock_point()      # before spice.corner(), which writes into SIGNOFF_DIR
    c = spice.corner()
    folder = c["dir"]
    if point is not None:
        band, vctrl = point
    else:
        curves = vco_bench.tuning_curves(c, c["netlist"], folder, range(vco_bench.NBANDS),
                                         vco_bench.VCTRL)
        best = vco_bench.lock_band([np.array(x) for x in curves], np.array(vco_bench.VCTRL))
        if best is None:
            raise spice.SimulationError("no lock band")
        band, vctrl = best[0], round(best[1], 4)
    det = {}
    r = vco_noise(c, c["netlist"], folder, band, vctrl, det)
    s1 = r["s_phi_white"] / 1e12 + r["s_phi_flicker"] / 1e18
    print("band = %d" % band)
    print("vctrl_v = %.4f" % vctrl)
    print("f_osc_ghz = %.5f" % (r["f_osc_hz"] / 1e9))
    print("s_phi_white = %.4e" % r["s_phi_white"])
    print("s_phi_flicker = %.4e" % r["s_phi_flicker"])
    print("s_phi_flicker_bias = %.4e" % det["s_flicker_bias"])
    print("l_1mhz_dbc = %.2f" % (10 * math.log10(s1 / 2)))
    print("corner_khz = %.1f" % (r["s_phi_flicker"] / r["s_phi_white"] / 1e3))
    print("isf_fit_rms_fs = %.2f" % (det["fit_rms_s"] * 1e15))
    for bw in (2e6, 6e6):
        print("jitter_vco_ps_bw%d = %.3f" % (bw / 1e6, 1e12 * loop_jitter(
            r["s_phi_white"], r["s_phi_flicker"], r["f_osc_hz"], bw)))
    for key, (w, f) in sorted(det["by_class"].items()):
        print("# class %s: white %.3e flicker %.3e" % (key, w, f))
    print("# isf p0 (cycle, rad/C): " + " ".join("%.3f:%.3e" % x for x in sorted(det["isf_p0"])))
    print("# isf vsn (cycle, rad/C): " + " ".join("%.4f:%.3e" % x for x in sorted(det["isf_vsn"])))
    print("# bias part S_phi f^2 at %s Hz: %s" % (list(F_NOISE),
                                                 " ".join("%.3e" % x for x in det["bias_f"])))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, study.StudyRefused) as exc:
        print("noise_vco: %s" % exc, file=sys.stderr)
        sys.exit(1)
