#!/usr/bin/env python3
"""dtc bench: delay against code of the constant-slope DTC (circuits/dtc.sp), fed by the bias cell.

Run by signoff as a command bench (signoff/rudi.toml, bench `dtc`, cells dtc and bias):
    signoff sim signoff/rudi.toml dtc --corner tt
It reads $SIGNOFF_HEADER (models, .temp, corner .params), $SIGNOFF_NETLIST (the cells, devices
renamed for OSDI) and writes every deck, log and result into $SIGNOFF_DIR.

What one run is
- clk: a pulse source through 1 kOhm into a kit inverter (nfin=4) at 3.6 GHz; that inverter's
  output is the DTC's clk pin (the ck0 of the macro).
- div: a PWL source through 1 kOhm into a kit inverter (nfin=2), one pulse a reference period,
  rising half a clk period before the clk edge that retimes it and two clk periods wide, the way a
  divider clocked by the same clk lines it up. At 3.6 GHz a 4 ns reference period is 14.4 clk
  periods, so the div periods are 14 and 15 clk periods in a first-order pattern (mean 4 ns), as a
  fractional-N divider's output would be.
- c0..c7: PWL sources (20 ps edges) through 1 kOhm into the code pins; each code is applied a fixed
  CODE_AFTER after the div edge of the previous trigger, i.e. after that trigger's `out` has risen
  (checked below) and while the DTC is in reset, as the logic would; one code per trigger.
- en: held at vdd through 1 kOhm (fractional mode); one extra run checks en = 0 (integer mode).
- ib: the bias cell's ib_dtc output; ib_cp and ib_vco end in diode-connected NMOS loads like the
  ones in the receiving blocks.
- out: loaded by the PFD's input, an inverter of 3 fins whose output carries cwire.
The 256 codes are visited in a scrambled order (code = 167 * i mod 256), so each trigger follows a
very different code and the reset has to take the full new code; four runs take 64 codes each
(concurrent.futures, one ngspice thread a run), each after two warm-up triggers that are not used.

Delay of a code: from the clk pin's rising crossing of vdd/2 that retimes div to the `out` rising
crossing of vdd/2 (.meas WHEN with TD set at the div edge). Figures printed (name = number):
full_scale_ps (code 255 minus code 0), inl_ps (worst |delay - end-point line|), dnl_lsb (worst
|step / lsb - 1|), lsb_ps (full scale / 255), offset_ps (code-0 delay), int_mode_delay_ps and
int_mode_spread_ps (en = 0, the bypass: mean delay and its spread over triggers with c = 0, 255,
0, 255). Writes $SIGNOFF_DIR/dtc_delay.csv (corner,
code, delay_ps). Exits non-zero if any run fails, any log reports a failure, or any code's delay
can't be measured.

Time step: .option method=trap with a maximum step of 1 ps. Checked once at tt (this script with
--codes 0,1,2,3,63,64,127,128,129,191,192,253,254,255 --runs 1, --maxstep 1p against 0.5p): the
delays moved by 0.015 to 0.030 ps, nearly all of it common to every code (full scale moved by
0.002 ps); that figure is from the comparison run, not from this one (docs/notes/dtc-bench.md).
"""
import argparse
import concurrent.futures as cf
import math
import os
import re
import subprocess
import sys

FCLK = 3.6e9
TCLK = 1.0 / FCLK
NCODES = 256
NRUNS = 4
WARMUP = 2
CODE_AFTER = 2.3e-9      # code change after the div edge: later than the latest out (ss_hot code 255,
                         # ~1.6 ns after the div edge), so the reset has the least time to take it
T0 = 2.0e-9              # first retiming clk edge (source edge) after the start
RSRC = '1k'
MAXSTEP = '1p'


def env(name):
    v = os.environ.get(name)
    if not v:
        sys.exit(f'dtc bench: ${name} is not set (run through signoff sim)')
    return v


def code_order():
    return [(167 * i) % NCODES for i in range(NCODES)]


def edge_indices(ntrig):
    """clk-edge index of each retiming edge: 14 or 15 clk periods a reference period, mean 4 ns."""
    frac = 4e-9 / TCLK          # 14.4
    n, acc, out = 0, 0.0, []
    for _ in range(ntrig):
        out.append(n)
        acc += frac
        step = int(math.floor(acc + 1e-9))
        acc -= step
        n += step
    return out


def pwl(points):
    s = ' '.join(f'{t:.6e} {v}' for t, v in points)
    return f'pwl({s})'


def deck(codes, vdd, en_level=1, tag=''):
    """One transient: WARMUP triggers with codes[0], then one trigger a code."""
    seq = [codes[0]] * WARMUP + list(codes)
    ntrig = len(seq)
    idx = edge_indices(ntrig)
    # the source edge of clk retiming edge n (clk pin rises a driver delay later)
    tedge = [T0 + n * TCLK for n in idx]
    tdiv = [t - TCLK / 2 for t in tedge]          # div source edge, half a period earlier
    tr = 15e-12
    # div source: inverted by the driver; high (div low) except a 2-period pulse
    divp = [(0, vdd)]
    for t in tdiv:
        divp += [(t, vdd), (t + tr, 0), (t + 2 * TCLK, 0), (t + 2 * TCLK + tr, vdd)]
    # code pins: each code set CODE_AFTER after the previous trigger's div edge
    bits = []
    for b in range(8):
        lvl = lambda c: vdd if (c >> b) & 1 else 0
        pts = [(0, lvl(seq[0]))]
        for j in range(1, ntrig):
            tc = tdiv[j - 1] + CODE_AFTER
            pts += [(tc, lvl(seq[j - 1])), (tc + 20e-12, lvl(seq[j]))]
        bits.append(pwl(pts))
    tstop = tdiv[-1] + 3.2e-9
    L = [f'dtc bench {tag}',
         f'.include {env("SIGNOFF_HEADER")}',
         f'.include {env("SIGNOFF_NETLIST")}',
         '.option method=trap',
         # supply ramped from 0 in 0.5 ns: the operating point at t = 0 is all-zero (no latch
         # state to guess) and the bias cell goes through its own start-up
         f'vdd vdd 0 pwl(0 0 0.5n {vdd})',
         'vss vss 0 0',
         # clk: pulse source, 1 kOhm, kit inverter driver
         f'vclks clks 0 pulse({vdd} 0 {T0:.6e} 10p 10p {TCLK / 2 - 10e-12:.6e} {TCLK:.6e})',
         f'rclk clks clkd {RSRC}',
         'Nclkp clk clkd vdd vdd pmos_rvt l=20n nfin=4',
         'Nclkn clk clkd vss vss nmos_rvt l=20n nfin=4',
         # div: PWL source, 1 kOhm, kit inverter driver
         f'vdivs divs 0 {pwl(divp)}',
         f'rdiv divs divd {RSRC}',
         'Ndivp div divd vdd vdd pmos_rvt l=20n nfin=2',
         'Ndivn div divd vss vss nmos_rvt l=20n nfin=2',
         f'ven ens 0 {vdd if en_level else 0}',
         f'ren ens en {RSRC}']
    for b in range(8):
        L += [f'vc{b} cs{b} 0 {bits[b]}', f'rc{b} cs{b} c{b} {RSRC}']
    L += ['xbias vdd vss vdd ib_cp ib_dtc ib_vco bias',
          'Nlcp ib_cp ib_cp vss vss nmos_rvt l=40n nfin=2',
          'Nlvco ib_vco ib_vco vss vss nmos_rvt l=40n nfin=2',
          'xdtc vdd vss div clk en c0 c1 c2 c3 c4 c5 c6 c7 ib_dtc out dtc',
          # PFD input: an inverter of 3 fins
          'Npfdp pfdo out vdd vdd pmos_rvt l=20n nfin=3',
          'Npfdn pfdo out vss vss nmos_rvt l=20n nfin=3',
          'cw_pfdo pfdo vss {cwire}',
          'cw_clk clk vss {cwire}', 'cw_div div vss {cwire}', 'cw_out out vss {cwire}',
          'cw_ib ib_dtc vss {cwire}',
          f'.tran 1p {tstop:.6e} 0 {MAXSTEP}']
    half = vdd / 2
    for j in range(WARMUP, ntrig):
        k = j - WARMUP
        # the retiming edge (first clk rise after the div edge) and the delay to out, as a
        # TRIG/TARG pair so that the printed figure keeps its digits (a WHEN time of ~100 ns
        # printed to 6 digits would round to 0.1 ps)
        L.append(f'.meas tran tclk{k} WHEN v(clk)={half} RISE=1 TD={tdiv[j]:.6e}')
        L.append(f'.meas tran dly{k} TRIG v(clk) VAL={half} RISE=1 TD={tdiv[j]:.6e} '
                 f'TARG v(out) VAL={half} RISE=1 TD={tdiv[j]:.6e}')
    L.append('.end')
    limits = [(tdiv[j], tdiv[j] + CODE_AFTER, tdiv[j + 1] if j + 1 < ntrig else tstop)
              for j in range(WARMUP, ntrig)]
    return '\n'.join(L) + '\n', limits


FAIL_PAT = re.compile(r'timestep too small|aborted|error|fatal|failed|singular', re.I)


def run_one(d, name, text, n, limits):
    path = os.path.join(d, name + '.sp')
    with open(path, 'w') as f:
        f.write(text)
    p = subprocess.run(['ngspice', '-b', name + '.sp'], cwd=d, capture_output=True, text=True)
    log = p.stdout + '\n' + p.stderr
    with open(os.path.join(d, name + '.log'), 'w') as f:
        f.write(log)
    errs = []
    if p.returncode != 0:
        errs.append(f'{name}: ngspice exit code {p.returncode}')
    for line in log.splitlines():
        if FAIL_PAT.search(line) and 'warning' not in line.lower():
            errs.append(f'{name}: log: {line.strip()}')
    vals = {}
    for m in re.finditer(r'^\s*(tclk\d+|dly\d+)\s*=\s*([-+0-9.eE]+)', log, re.M):
        vals[m.group(1)] = float(m.group(2))
    delays = []
    for k in range(n):
        a, dl = vals.get(f'tclk{k}'), vals.get(f'dly{k}')
        if a is None or dl is None:
            errs.append(f'{name}: trigger {k}: delay not measured')
            delays.append(None)
            continue
        tdiv, tchange, tnext = limits[k]
        if not (tdiv < a < tdiv + TCLK):
            errs.append(f'{name}: trigger {k}: retiming edge at {a:.4e} not within a clk period of div')
        if not (0 < dl and a + dl < tchange):
            errs.append(f'{name}: trigger {k}: out at {a + dl:.4e} not before the code change at {tchange:.4e}')
        delays.append(dl)
    return delays, errs


def main():
    global MAXSTEP
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--codes', help='comma-separated subset of codes (development only; figures need all)')
    ap.add_argument('--maxstep', default=None)
    ap.add_argument('--runs', type=int, default=NRUNS)
    a = ap.parse_args()
    if a.maxstep:
        MAXSTEP = a.maxstep
    d = env('SIGNOFF_DIR')
    corner = os.environ.get('SIGNOFF_CORNER', 'unknown')
    vdd = float(env('SIGNOFF_VDD'))
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, '.spiceinit'), 'w') as f:
        f.write('set num_threads=1\nset ng_nomodcheck\n'
                f'osdi {env("PDK_ROOT")}/asap7/models/osdi/bsimcmg.osdi\n')
    order = code_order() if not a.codes else [int(x) for x in a.codes.split(',')]
    nr = max(1, min(a.runs, len(order)))
    size = math.ceil(len(order) / nr)
    slices = [order[i * size:(i + 1) * size] for i in range(nr)]
    slices = [s for s in slices if s]
    jobs = []
    for i, s in enumerate(slices):
        text, lim = deck(s, vdd, 1, f'slice {i}')
        jobs.append((f'dtc_s{i}', text, len(s), lim, s))
    # integer mode: en = 0 with codes 0 and 255 (each after the warm-up)
    text, lim = deck([0, 255, 0, 255], vdd, 0, 'integer mode')
    jobs.append(('dtc_int', text, 4, lim, [0, 255, 0, 255]))
    errs, delay, intd = [], {}, []
    with cf.ThreadPoolExecutor(max_workers=4) as ex:
        futs = {ex.submit(run_one, d, n, t, k, l): (n, s) for n, t, k, l, s in jobs}
        for fu in cf.as_completed(futs):
            n, s = futs[fu]
            ds, e = fu.result()
            errs += e
            if n == 'dtc_int':
                intd = ds
            else:
                for c, v in zip(s, ds):
                    delay[c] = v
    for e in errs:
        print('error:', e)
    if errs or any(v is None for v in delay.values()):
        print('dtc bench: FAILED')
        sys.exit(1)
    codes = sorted(delay)
    with open(os.path.join(d, 'dtc_delay.csv'), 'w') as f:
        f.write('corner,code,delay_ps\n')
        for c in codes:
            f.write(f'{corner},{c},{delay[c] * 1e12:.4f}\n')
    if codes != list(range(NCODES)):
        print(f'dtc bench: development subset of {len(codes)} codes, no figures')
        for c in codes:
            print(f'  code {c}: {delay[c] * 1e12:.3f} ps')
        print('  en=0:', ' '.join(f'{x * 1e12:.3f}' for x in intd))
        sys.exit(1)
    d0, d255 = delay[0], delay[NCODES - 1]
    fs = d255 - d0
    lsb = fs / (NCODES - 1)
    inl = max(abs(delay[c] - (d0 + lsb * c)) for c in codes)
    dnl = max(abs((delay[c + 1] - delay[c]) / lsb - 1) for c in codes[:-1])
    # en = 0 (integer mode, DTC bypassed): one fixed delay whatever c; its mean and its spread
    intdelay = sum(intd) / len(intd)
    intspread = max(intd) - min(intd)
    print(f'full_scale_ps = {fs * 1e12:.3f}')
    print(f'inl_ps = {inl * 1e12:.4f}')
    print(f'dnl_lsb = {dnl:.4f}')
    print(f'lsb_ps = {lsb * 1e12:.4f}')
    print(f'offset_ps = {d0 * 1e12:.3f}')
    print(f'int_mode_delay_ps = {intdelay * 1e12:.3f}')
    print(f'int_mode_spread_ps = {intspread * 1e12:.3f}')


if __name__ == '__main__':
    main()
