#!/usr/bin/env python3
"""Block check of bias, cp and pfd at one corner (a signoff command bench).

Reads $SIGNOFF_HEADER (models, .temp, corner .params), $SIGNOFF_NETLIST (the cells' subcircuits) and
writes every deck, log and data file into $SIGNOFF_DIR. Prints its figures as "name = number" and exits
non-zero when a simulation fails or a figure can't be measured.

Decks (all transistors; ideal elements only in the bench around the cells):
  bias_start   supply ramped 0 -> vdd over 1 ns through 1 ohm, en ramped with it, then en toggled
               off and on; each output loaded by a diode-connected nmos_rvt 2 fins l=40n to vss.
               -> bias_ua_cp, bias_ua_dtc, bias_ua_vco, bias_start_ns, bias_off_na
  cp_dc        pump fed by the bias cell, vctrl forced from 0.15 to 0.55 V, up-only and dn-only
               static gate levels -> cp_up_ua, cp_dn_ua (at 0.35 V), cp_mismatch_pct (worst),
               cp_hold_v (hold = 1, pump idle, vctrl on the filter alone)
  pfd_cp_*     ref and fb: pulse sources through 500 ohm into two-inverter drivers, into the pfd;
               the pfd drives the cp, the cp drives the loop filter (R1 4k + C1 40p, C2 3p, scaled).
               One run for each phase error; the charge into the filter over the last cycles gives
               the gain; the zero-error run gives the reset pulse widths; `early` is read before
               each ref edge.
"""
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

CORNER_KEYS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
TREF = 4e-9            # reference period (250 MHz); the decks use {fref} for the sources
PHASES_PS = [-200, -50, -20, 0, 20, 50, 200]   # fb minus ref: negative = fb early
NCYC = 7               # reference cycles in each pfd/cp run (the first 4 are the start-up from the supply ramp)
NMEAS = 3              # the last NMEAS cycles are measured
FAILS = []


def fail(msg):
    FAILS.append(msg)
    print(f"error: {msg}", file=sys.stderr)


def env():
    missing = [k for k in CORNER_KEYS if not os.environ.get(k)]
    if missing:
        print("error: missing " + ", ".join(missing), file=sys.stderr)
        sys.exit(2)
    d = os.environ["SIGNOFF_DIR"]
    os.makedirs(d, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("error: PDK_ROOT not set", file=sys.stderr)
        sys.exit(2)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n"
                f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    return os.path.abspath(os.environ["SIGNOFF_HEADER"]), os.path.abspath(os.environ["SIGNOFF_NETLIST"]), d


def run(d, name, body, hdr, net):
    """Write deck name.sp, run ngspice, return True when the log is clean."""
    deck = f"{name}\n.include {hdr}\n.include {net}\n{body}\n.end\n"
    path = os.path.join(d, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=d, capture_output=True, text=True)
    log = p.stdout + "\n" + p.stderr
    with open(os.path.join(d, name + ".log"), "w") as f:
        f.write(log)
    bad = [k for k in ("Timestep too small", "aborted", "Error", "error:", "singular matrix")
           if k in log]
    if p.returncode != 0 or bad:
        fail(f"{name}: ngspice rc={p.returncode} {bad}")
        return False
    return True


def load(d, fname, ncol):
    path = os.path.join(d, fname)
    try:
        a = np.loadtxt(path)
    except Exception as e:  # missing or garbled
        fail(f"{fname}: {e}")
        return None
    if a.ndim != 2 or a.shape[1] < ncol or a.shape[0] < 3:
        fail(f"{fname}: shape {a.shape}")
        return None
    return a


def inv_drv(name, inp, out):
    """Two-inverter clock driver of kit devices (in -> out, same polarity)."""
    return (f"Nm{name}p1 {name}m {inp} vdd vdd pmos_rvt l=20n nfin=2\n"
            f"Nm{name}n1 {name}m {inp} 0 0 nmos_rvt l=20n nfin=2\n"
            f"Nm{name}p2 {out} {name}m vdd vdd pmos_rvt l=20n nfin=4\n"
            f"Nm{name}n2 {out} {name}m 0 0 nmos_rvt l=20n nfin=4\n"
            f"c{name}m {name}m 0 {{cwire}}\n")


# ---------------------------------------------------------------- bias
def bench_bias(d, hdr, net):
    body = """.option method=trap
vs vs0 0 pwl(0 0 0.2n 0 1.2n {vdd})
rs vs0 vdd 1
ven en0 0 pwl(0 0 0.2n 0 1.2n {vdd} 30n {vdd} 30.1n 0 45n 0 45.1n {vdd})
rven en0 en 100
xb vdd 0 en a b c bias
vma a a1 0
vmb b b1 0
vmc c c1 0
Nml1 a1 a1 0 0 nmos_rvt l=40n nfin=2
Nml2 b1 b1 0 0 nmos_rvt l=40n nfin=2
Nml3 c1 c1 0 0 nmos_rvt l=40n nfin=2
.tran 2p 60n
.control
run
wrdata bias_start.txt i(vma) i(vmb) i(vmc)
.endc
"""
    if not run(d, "bias_start", body, hdr, net):
        return None
    a = load(d, "bias_start.txt", 6)
    if a is None:
        return None
    t = a[:, 0]
    cur = [a[:, 1], a[:, 3], a[:, 5]]
    on = (t > 25e-9) & (t < 29.5e-9)
    off = (t > 40e-9) & (t < 44.5e-9)
    re_on = (t > 55e-9) & (t < 59.5e-9)
    res = {}
    for k, nm in enumerate(("cp", "dtc", "vco")):
        res[f"bias_ua_{nm}"] = cur[k][on].mean() * 1e6
    i0 = cur[0][on].mean()
    # start time: last sample before 30 ns that is more than 2 % away from the settled value
    away = np.where((np.abs(cur[0] - i0) > 0.02 * abs(i0)) & (t < 30e-9))[0]
    res["bias_start_ns"] = (t[away[-1]] - 0.2e-9) * 1e9 if len(away) else float("nan")
    res["bias_off_na"] = max(abs(c[off].mean()) for c in cur) * 1e9
    res["bias_reon_err_pct"] = abs(cur[0][re_on].mean() / i0 - 1) * 100
    if not (1e-6 < i0 < 1e-4):
        fail(f"bias: output current {i0:g} A is not a running reference")
    return res


# ---------------------------------------------------------------- cp dc
def bench_cp_dc(d, hdr, net):
    res = {}
    data = {}
    for st, (u, dn) in {"up": (1, 0), "dn": (0, 1)}.items():
        lv = lambda b: "{vdd}" if b else "0"
        body = f""".option method=trap
vs vdd 0 {{vdd}}
ven en 0 {{vdd}}
vh hold 0 0
vup up 0 {lv(u)}
vupb upb 0 {lv(1 - u)}
vdn dn 0 {lv(dn)}
vdnb dnb 0 {lv(1 - dn)}
xb vdd 0 vdd ibcp ib2 ib3 bias
Nml2 ib2 ib2 0 0 nmos_rvt l=40n nfin=2
Nml3 ib3 ib3 0 0 nmos_rvt l=40n nfin=2
xc vdd 0 up upb dn dnb en hold ibcp vc cp
vc vc 0 0.35
.dc vc 0.15 0.55 0.025
.control
run
wrdata cp_dc_{st}.txt i(vc)
.endc
"""
        if not run(d, f"cp_dc_{st}", body, hdr, net):
            return None
        a = load(d, f"cp_dc_{st}.txt", 2)
        if a is None:
            return None
        data[st] = a
    v = data["up"][:, 0]
    iu = data["up"][:, 1]          # current into the vc source = current that the pump sources
    idn = -data["dn"][:, 1]
    if len(v) != 17 or not np.allclose(v, data["dn"][:, 0]):
        fail("cp_dc: sweep points differ")
        return None
    k = int(np.argmin(np.abs(v - 0.35)))
    res["cp_up_ua"] = iu[k] * 1e6
    res["cp_dn_ua"] = idn[k] * 1e6
    mis = (iu - idn) / (0.5 * (iu + idn)) * 100
    j = int(np.argmax(np.abs(mis)))
    res["cp_mismatch_pct"] = abs(mis[j])
    res["cp_mismatch_at_v"] = v[j]
    res["cp_up_min_ua"] = iu.min() * 1e6
    res["cp_dn_min_ua"] = idn.min() * 1e6
    if min(iu.min(), idn.min()) <= 0:
        fail("cp_dc: a pump current is not of the right sign")
    # hold level: hold = 1, en = 1, pump idle, vctrl on the loop filter from 0.15 V and from 0.55 V
    hold = {}
    for v0 in (0.15, 0.55):
        tag = f"{int(v0 * 100):02d}"
        body = f""".option method=trap
vs vdd 0 {{vdd}}
ven en 0 {{vdd}}
vh hold 0 {{vdd}}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
xb vdd 0 vdd ibcp ib2 ib3 bias
Nml2 ib2 ib2 0 0 nmos_rvt l=40n nfin=2
Nml3 ib3 ib3 0 0 nmos_rvt l=40n nfin=2
xc vdd 0 up upb dn dnb en hold ibcp vctrl cp
r1 vctrl f1 {{4k*rscale}}
c1 f1 0 {{40p*cscale}}
c2 vctrl 0 {{3p*cscale}}
.ic v(vctrl)={v0} v(f1)={v0}
.tran 100p 3u uic
.control
run
wrdata cp_hold_{tag}.txt v(vctrl)
.endc
"""
        if not run(d, f"cp_hold_{tag}", body, hdr, net):
            return None
        a = load(d, f"cp_hold_{tag}.txt", 2)
        if a is None:
            return None
        t, vv = a[:, 0], a[:, 1]
        fin = vv[t > 2.8e-6].mean()
        away = np.where(np.abs(vv - fin) > 0.01)[0]
        hold[v0] = (fin, t[away[-1]] if len(away) else 0.0)
    res["cp_hold_v"] = 0.5 * (hold[0.15][0] + hold[0.55][0])
    res["cp_hold_spread_mv"] = abs(hold[0.15][0] - hold[0.55][0]) * 1e3
    res["cp_hold_settle_ns"] = max(hold[0.15][1], hold[0.55][1]) * 1e9
    return res


# ---------------------------------------------------------------- pfd + cp transient
def pfd_cp_deck(dt_ps, en=1, hold=0, v0=0.35):
    """ref and fb through real drivers into pfd -> cp -> loop filter; fb delayed by dt_ps."""
    tr = "15p"
    delay_ref = 1e-9
    delay_fb = delay_ref + dt_ps * 1e-12
    ens = "{vdd}" if en else "0"
    holds = "{vdd}" if hold else "0"
    return f""".option method=trap
vs vdd 0 pwl(0 0 0.5n {{vdd}})
ven en 0 {ens}
vh hold 0 {holds}
vref rs0 0 pulse(0 {{vdd}} {delay_ref:.6e} {tr} {tr} {{0.5/fref}} {{1/fref}})
vfb fs0 0 pulse(0 {{vdd}} {delay_fb:.6e} {tr} {tr} {{0.5/fref}} {{1/fref}})
rref rs0 rs1 500
rfb fs0 fs1 500
{inv_drv('dr', 'rs1', 'ref')}{inv_drv('df', 'fs1', 'fb')}cref ref 0 {{cwire}}
cfb fb 0 {{cwire}}
xp vdd 0 ref fb up upb dn dnb early pfd
xb vdd 0 vdd ibcp ib2 ib3 bias
Nml2 ib2 ib2 0 0 nmos_rvt l=40n nfin=2
Nml3 ib3 ib3 0 0 nmos_rvt l=40n nfin=2
xc vdd 0 up upb dn dnb en hold ibcp vcp cp
vmeas vcp vctrl 0
r1 vctrl f1 {{4k*rscale}}
c1 f1 0 {{40p*cscale}}
c2 vctrl 0 {{3p*cscale}}
Nmelp eo early vdd vdd pmos_rvt l=20n nfin=1
Nmeln eo early 0 0 nmos_rvt l=20n nfin=1
.ic v(vctrl)={v0} v(f1)={v0}
.tran 0.5p {NCYC * TREF + delay_ref:.6e} 0 1p uic
.control
run
wrdata pfd_cp.txt i(vmeas) v(up) v(dn) v(upb) v(dnb) v(early) v(ref) v(fb) v(vctrl)
.endc
"""


def crossings(t, v, level, rising):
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
    r = crossings(t, v, vdd / 2, True)
    f = crossings(t, v, vdd / 2, False)
    w = []
    for tr in r[(r > t0) & (r < t1)]:
        nxt = f[f > tr]
        if len(nxt):
            w.append(nxt[0] - tr)
    return np.array(w)


def bench_pfd_cp(d, hdr, net, vdd):
    res = {}
    q = {}
    early = {}
    t_start = 1e-9 + (NCYC - NMEAS) * TREF - 0.25 * TREF
    t_end = t_start + NMEAS * TREF
    cases = [(p, 1, 0) for p in PHASES_PS] + [(200, 0, 0), (-200, 0, 0)]
    names = [f"pfd_cp_{'m' if dt < 0 else 'p'}{abs(dt)}" + ("" if en else "_off") for dt, en, _ in cases]
    with ThreadPoolExecutor(max_workers=max(1, min(4, (os.cpu_count() or 1) // 2))) as ex:
        oks = list(ex.map(lambda c: run(d, c[1], pfd_cp_deck(*c[0]).replace("pfd_cp.txt", c[1] + ".txt"), hdr, net),
                          zip(cases, names)))
    for (dt, en, hold), name, ok_run in zip(cases, names, oks):
        if not ok_run:
            continue
        a = load(d, name + ".txt", 18)
        if a is None:
            continue
        t = a[:, 0]
        i = a[:, 1]
        m = (t >= t_start) & (t <= t_end)
        if t[-1] < t_end - 1e-12:
            fail(f"{name}: ended at {t[-1]:g} s")
            continue
        # current into vmeas flows from the cp output into the filter: positive = charge pumped up
        qc = np.trapezoid(i[m], t[m]) / NMEAS
        key = (dt, en)
        q[key] = qc
        if en and dt == 0:
            wu = pulse_widths(t, a[:, 3], vdd, t_start, t_end)
            wd = pulse_widths(t, a[:, 5], vdd, t_start, t_end)
            wub = pulse_widths(t, vdd - a[:, 7], vdd, t_start, t_end)
            wdb = pulse_widths(t, vdd - a[:, 9], vdd, t_start, t_end)
            if min(len(wu), len(wd), len(wub), len(wdb)) < NMEAS - 1:
                fail(f"{name}: up/dn pulses missing at zero phase error")
            else:
                res["pfd_min_pulse_ps"] = min(wu.min(), wd.min()) * 1e12
                res["pfd_up_pulse_ps"] = wu.mean() * 1e12
                res["pfd_dn_pulse_ps"] = wd.mean() * 1e12
                # timing match of each output against its complement (rising of one to falling of the other)
                ur = crossings(t, a[:, 3], vdd / 2, True)
                ubf = crossings(t, a[:, 7], vdd / 2, False)
                dr = crossings(t, a[:, 5], vdd / 2, True)
                dbf = crossings(t, a[:, 9], vdd / 2, False)
                sk = []
                for x, y in ((ur, ubf), (dr, dbf)):
                    x = x[(x > t_start) & (x < t_end)]
                    for tx in x:
                        sk.append(np.min(np.abs(y - tx)))
                res["pfd_skew_ps"] = max(sk) * 1e12 if sk else float("nan")
            qz = qc
        if en:
            # early, read 0.3 ns before each measured ref rising edge
            reads = []
            for k in range(NCYC - NMEAS, NCYC):
                tr_ = 1e-9 + k * TREF - 0.3e-9
                reads.append(np.interp(tr_, t, a[:, 11]))
            early[dt] = np.array(reads) / vdd
    # gain: net charge per cycle against the phase error (fb - ref); fb late => ref leads => up => +q
    need = [(p, 1) for p in PHASES_PS]
    if all(k in q for k in need):
        q0 = q[(0, 1)]
        icp = 0.5 * (res_cp_ua["up"] + res_cp_ua["dn"]) * 1e-6 if res_cp_ua else None
        ok = True
        lines = []
        slopes = []
        for p in PHASES_PS:
            if p == 0:
                continue
            dq = q[(p, 1)] - q0
            slope = dq / (p * 1e-12)          # A: the effective pump current
            slopes.append(slope)
            lines.append(f"pfd_q_fc_{'m' if p < 0 else 'p'}{abs(p)} = {q[(p, 1)] * 1e15:.3f}")
            if slope <= 0:
                ok = False
        slopes = np.array(slopes)
        spread = (slopes.max() - slopes.min()) / slopes.mean() * 100 if slopes.mean() > 0 else float("inf")
        res["pfd_q0_fc"] = q0 * 1e15
        res["pfd_gain_ua"] = slopes.mean() * 1e6
        res["pfd_gain_spread_pct"] = spread
        if icp:
            res["pfd_gain_vs_icp_pct"] = (slopes.mean() / icp - 1) * 100
        gain_ok = ok and spread < 20 and (icp is None or abs(slopes.mean() / icp - 1) < 0.25)
        res["pfd_gain_ok"] = 1 if gain_ok else 0
        for ln in lines:
            print(ln)
    else:
        fail("pfd_cp: some phase-error runs are missing")
    for p in (-200, 200):
        if (p, 0) in q:
            res[f"cp_off_q_fc_{'m' if p < 0 else 'p'}{abs(p)}"] = q[(p, 0)] * 1e15
    for p, tag in ((-50, "early_fb_early"), (50, "early_fb_late"), (-20, "early_fb_early20"),
                   (20, "early_fb_late20")):
        if p in early:
            e = early[p]
            if np.any((e > 0.2) & (e < 0.8)):
                fail(f"early at {p} ps is not a logic level: {e}")
            res[tag] = float(np.mean(e > 0.5))
    if 0 in early:
        res["early_at_zero"] = float(np.mean(early[0] > 0.5))
    return res


res_cp_ua = {}


def main():
    hdr, net, d = env()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        with open(hdr) as f:
            for ln in f:
                if ln.lower().startswith(".param vdd"):
                    vdd = float(ln.split("=")[1])
    out = {}
    r = bench_bias(d, hdr, net)
    if r:
        out.update(r)
    r = bench_cp_dc(d, hdr, net)
    if r:
        out.update(r)
        res_cp_ua["up"] = r["cp_up_ua"]
        res_cp_ua["dn"] = r["cp_dn_ua"]
    r = bench_pfd_cp(d, hdr, net, vdd)
    if r:
        out.update(r)
    for k, v in out.items():
        if isinstance(v, float) and not math.isfinite(v):
            fail(f"{k} is not finite")
            continue
        print(f"{k} = {v:.4g}")
    if FAILS:
        print(f"blocks: {len(FAILS)} failure(s)", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
