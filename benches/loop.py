#!/usr/bin/env python3
"""Bench `loop`: the closed loop on transistors, fractional mode, at the corner that signoff gives.

Run by signoff as a command bench (every block in `cell`):
    signoff sim signoff/rudi.toml loop --corner tt

What it does, in order, all in its own $SIGNOFF_DIR and all at this corner:
1. Presets from this corner's block measurements: the VCO band and vctrl that give the target
   frequency (the band nearest to it at mid vctrl, then three vctrl points in that band), the
   VCO gain there, and the DTC's LSB (codes 0 and 255); the DTC gain word is then one VCO period
   in LSB. Nothing is read from another bench's run.
2. Pass 1, open loop (cp_en = 0): the whole macro with the cosimulated accumulator; gives the
   output frequency at the preset vctrl (then corrected by the measured gain) and the phase of
   the feedback edges.
3. Pass 2, the closed loop: cp_en rises half a reference period before the first compared
   edge, and the reference is placed START_ERROR_PS after that feedback edge, so the loop starts
   with a phase error of at least 100 ps. It runs CYCLES reference cycles.
4. Figures from the edges (model/measure.py): phase_error_ps, the largest |ref - fb| over the
   last 50 reference cycles; freq_error_ppm, |mean output frequency over them / (N.f fref) - 1|.

Every analog block is transistors in pass 1 and pass 2. The logic (rudi_accum) runs under
d_cosim (Icarus); its clock comes from fb through an adc_bridge and its outputs reach the
divider's ratio and the DTC's code through dac_bridges with set delays: no critical edge passes
through a bridge. `--behavioural pfd,cp,...` (outside signoff, for studies) swaps named blocks
for circuits/behavioural/; such a run is never a sign-off figure and says so.
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from model import measure  # noqa: E402

# The operating point of the first closed loop: N = 14 + 96/256 = 14.375, 3.59375 GHz.
NINT = 14
FRAC = 96                  # in 1/256
CYCLES = 100               # reference cycles of pass 2 after the pump is enabled
LAST = 50                  # reference cycles over which the lock figures are taken
START_ERROR_PS = 140.0     # aimed phase error at the first compared edge (at least 100 ps)
T_ENABLE_NS = 12.0         # about when the pump is enabled (set to half a period before an edge)
MAX_STEP = "2p"            # trap, 2 ps steps: ~140 steps a VCO period at 3.6 GHz
VCTRL_MID = 0.35

BLOCKS = ("pfd", "cp", "lpf", "vco", "mmd", "dtc", "bias", "phase_buf")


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


def header_lines(c, netlist_path):
    return [
        ".include %s" % c["header"],
        ".include %s" % netlist_path,
        ".include %s" % (ROOT / "benches" / "lanes.sp"),
        ".include %s" % (ROOT / "benches" / "drivers.sp"),
        ".option method=trap",
    ]


def logic_level(bit, vdd):
    return "%g" % (vdd if bit else 0.0)


# ---------------------------------------------------------------------------------------------
# 1. Presets from this corner's blocks
# ---------------------------------------------------------------------------------------------

def vco_deck(c, netlist_path, band, vctrl, tstop_ns=6.0):
    """VCO fed by the bias cell, driving phase_buf and the lanes' loads, as in the macro."""
    vdd = c["vdd"]
    bits = [(band >> k) & 1 for k in range(4)]
    lines = ["* vco preset point band %d vctrl %.3f" % (band, vctrl)] + header_lines(c, netlist_path)
    lines += [
        "vdd vdd 0 %g" % vdd,
        "ven bias_en 0 %g" % vdd,
        "xbias vdd 0 bias_en ib_cp ib_dtc ib_vco bias",
        "xcpl ib_cp 0 ib_sink", "xdtl ib_dtc 0 ib_sink",
        "vc vctrl 0 %g" % vctrl,
    ]
    lines += ["vb%d band%d 0 %s" % (k, k, logic_level(bits[k], vdd)) for k in range(4)]
    lines += [
        "xvco vdd 0 vctrl band0 band1 band2 band3 ib_vco p0 p1 p2 p3 p4 p5 p6 p7 vco",
        "xbuf vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 phase_buf",
    ]
    lines += ["xl%d vdd 0 ck%d lane_in" % (k, k) for k in range(8)]
    lines += ["xclk vdd 0 ck0 clk_in_load"]
    lines += ["cw%d p%d 0 {cwire}" % (k, k) for k in range(8)]
    lines += [
        # a wave already travelling round the ring (p0 p1 p6 p7 high), as benches/vco.py starts
        # it: with only one node pair held the operating point failed at ff_cold
        ".ic " + " ".join("v(p%d)=%g" % (k, vdd if k in (0, 1, 6, 7) else 0) for k in range(8)),
        ".tran 1p %gn 0 %s" % (tstop_ns, MAX_STEP),
        ".control", "run",
        "meas tran t1 when v(ck0)=%g rise=4" % (vdd / 2),
        "meas tran t2 when v(ck0)=%g rise=12" % (vdd / 2),
        "echo fosc_hz = \"$&t1\" \"$&t2\"",
        # the VCO's bias filter settles in microseconds from a cold start: its node is read
        # here, from this run's operating point, and set by .ic in the loop decks
        ("meas tran vibf find v(xvco.ibf) at=%gn" % tstop_ns) if c.get("vco_ibf", True)
        else "let vibf = 0",
        "echo vco_ibf_v = \"$&vibf\"",
        ".endc", ".end", ""]
    return "\n".join(lines)


def vco_point(c, netlist_path, folder, band, vctrl):
    name = "vco_b%02d_v%03d" % (band, round(vctrl * 1000))
    log = spice.run(folder, name, vco_deck(c, netlist_path, band, vctrl))
    m = re.search(r"fosc_hz = (\S+) (\S+)", log)
    if not m:
        raise spice.SimulationError("%s: no edge times in the log" % name)
    t1, t2 = float(m.group(1)), float(m.group(2))
    if not (t2 > t1 > 0):
        raise spice.SimulationError("%s: bad edge times %g %g" % (name, t1, t2))
    m = re.search(r"vco_ibf_v = (\S+)", log)
    if not m:
        raise spice.SimulationError("%s: no bias-filter voltage in the log" % name)
    return 8.0 / (t2 - t1), float(m.group(1))


def dtc_deck(c, netlist_path, code, periods=4):
    """DTC fed by the bias cell; clk and div from inverter drivers behind source resistors."""
    vdd = c["vdd"]
    tclk = 1.0 / 3.6e9
    lines = ["* dtc preset point code %d" % code] + header_lines(c, netlist_path)
    lines += [
        "vdd vdd 0 pwl(0 0 0.5n %g)" % vdd,
        "ven bias_en 0 %g" % vdd,
        "xbias vdd 0 bias_en ib_cp ib_dtc ib_vco bias",
        "xcpl ib_cp 0 ib_sink", "xvcl ib_vco 0 ib_sink",
        "vclks clks 0 pulse(0 %g 0 15p 15p %gp %gp)" % (vdd, tclk / 2 * 1e12 - 15, tclk * 1e12),
        "rclk clks clkd 200", "xclkd vdd 0 clkd clkb src_inv", "xclkd2 vdd 0 clkb clk src_inv",
        # div rises between clk edges, 4 ns apart, high for 2 ns
        "vdivs divs 0 pulse(0 %g %gp 15p 15p 2n 4n)" % (vdd, 1000 + tclk * 0.4e12),
        "rdiv divs divd 200", "xdivd vdd 0 divd divb src_inv", "xdivd2 vdd 0 divb div src_inv",
        "ven2 en 0 %g" % vdd,
    ]
    lines += ["vc%d c%d 0 %s" % (k, k, logic_level((code >> k) & 1, vdd)) for k in range(8)]
    lines += [
        "xdtc vdd 0 div clk en c0 c1 c2 c3 c4 c5 c6 c7 ib_dtc out dtc",
        "xpfdin vdd 0 out pfd_in_load",
        ".tran 1p %gn 0 1p" % (1 + 4 * periods),
        ".control", "run",
        # the delay of the last period's out edge from the last div rise's retiming clk edge is
        # measured as out edge minus div edge; the code-independent part cancels in the LSB
        "meas tran tdiv when v(div)=%g rise=%d" % (vdd / 2, periods),
        "meas tran tout when v(out)=%g rise=1 td=$&tdiv" % (vdd / 2),
        "echo dtc_delay_s = \"$&tout\" \"$&tdiv\"",
        ".endc", ".end", ""]
    return "\n".join(lines)


def dtc_point(c, netlist_path, folder, code):
    name = "dtc_c%03d" % code
    log = spice.run(folder, name, dtc_deck(c, netlist_path, code))
    m = re.search(r"dtc_delay_s = (\S+) (\S+)", log)
    if not m:
        raise spice.SimulationError("%s: no edge times in the log" % name)
    tout, tdiv = float(m.group(1)), float(m.group(2))
    if not (tout > tdiv > 0):
        raise spice.SimulationError("%s: bad edge times %g %g" % (name, tout, tdiv))
    return tout - tdiv


def presets(c, netlist_path, folder, f_target, pool):
    """Band, vctrl, VCO gain and DTC LSB at this corner, from block simulations."""
    bands = list(range(16))
    mid = dict(zip(bands, pool.map(
        lambda b: vco_point(c, netlist_path, folder, b, VCTRL_MID), bands)))
    f_mid = {b: mid[b][0] for b in bands}
    d0 = pool.submit(dtc_point, c, netlist_path, folder, 0)
    d255 = pool.submit(dtc_point, c, netlist_path, folder, 255)
    band = min(bands, key=lambda b: abs(f_mid[b] - f_target))
    vs = (VCTRL_MID - 0.1, VCTRL_MID + 0.1)
    f_lo, f_hi = [r[0] for r in pool.map(
        lambda v: vco_point(c, netlist_path, folder, band, v), vs)]
    kvco = (f_hi - f_lo) / (vs[1] - vs[0])
    if kvco <= 0:
        raise spice.SimulationError("VCO gain not positive in band %d: %g Hz/V" % (band, kvco))
    # piecewise-linear inverse through the three points
    pts = sorted([(vs[0], f_lo), (VCTRL_MID, f_mid[band]), (vs[1], f_hi)], key=lambda p: p[1])
    if f_target <= pts[1][1]:
        (v_a, f_a), (v_b, f_b) = pts[0], pts[1]
    else:
        (v_a, f_a), (v_b, f_b) = pts[1], pts[2]
    vctrl = v_a + (f_target - f_a) * (v_b - v_a) / (f_b - f_a)
    if not 0.1 <= vctrl <= 0.6:
        raise spice.SimulationError("no vctrl in 0.1..0.6 V for %.4f GHz (band %d: %s)" % (
            f_target / 1e9, band, pts))
    lsb = (d255.result() - d0.result()) / 255.0
    if lsb <= 0:
        raise spice.SimulationError("DTC delay does not grow with code: lsb %g" % lsb)
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "lsb": lsb, "f_mid": f_mid,
            "dtc_offset": d0.result(), "vco_ibf": mid[band][1]}


# ---------------------------------------------------------------------------------------------
# 2, 3. The macro with the cosimulated accumulator
# ---------------------------------------------------------------------------------------------

def bits_msb_first(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def loop_deck(c, netlist_path, p, gain, vctrl0, cp_en_ns, ref_first_ns, tstop_ns, wr, vvp):
    """The macro with its reference, lanes and logic. ref_first_ns: where the reference
    source's rising mid-crossing falls (mod the reference period)."""
    vdd = c["vdd"]
    tref = 1.0 / c["fref"]
    band_bits = [(p["band"] >> k) & 1 for k in range(4)]
    lines = ["* RUDI closed loop, corner %s" % c["name"]] + header_lines(c, netlist_path)
    lines += [
        ".include %s" % (ROOT / "circuits" / "rudi.sp"),
        # the supply ramps up over 0.5 ns: the dynamic flops of the pfd have no dc operating
        # point of their own, so the run starts from a dead supply (an all-zero operating point,
        # with the .ic nodes held) as the chip does at power-up
        "vdd vdd 0 pwl(0 0 0.5n %g)" % vdd,
        # reference: a 250 MHz sine source (a crystal oscillator's output) with 50 ohm into the
        # reference pad (100 fF) and the reference receiver, which squares it up; its phase puts
        # the source's rising mid-crossing at ref_first (mod the period). A pulse source's
        # breakpoints stalled the run (docs/notes/loop-reference-breakpoints.md).
        "vrefs refs 0 sin(%g %g %g 0 0 %.6f)" % (
            vdd / 2, vdd / 2, c["fref"], (-360.0 * ref_first_ns * 1e-9 / tref) % 360.0),
        "rrefs refs refin 50",
        "cpad refin 0 {100f*cscale}",
        "xrefrx vdd 0 refin ref ref_rx",
        "xrudi vdd 0 ref band0 band1 band2 band3 n0 n1 n2 n3 n4 code0 code1 code2 code3 code4"
        " code5 code6 code7 dtc_en cp_en hold bias_en fb early ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 rudi",
        "cwfb fb 0 {cwire}", "cwearly early 0 {cwire}", "cwref ref 0 {cwire}",
    ]
    lines += ["xl%d vdd 0 ck%d lane_in" % (k, k) for k in range(8)]
    lines += ["vband%d band%d 0 %s" % (k, k, logic_level(band_bits[k], vdd)) for k in range(4)]
    lines += [
        "vdtcen dtc_en 0 %g" % vdd,
        "vhold hold 0 0",
        "vbiasen bias_en 0 %g" % vdd,
    ]
    if cp_en_ns is None:
        lines.append("vcpen cp_en 0 0")
    else:
        lines.append("vcpen cp_en 0 pwl(0 0 %gn 0 %gn %g)" % (cp_en_ns, cp_en_ns + 0.02, vdd))
    # the logic: constant words as digital constants, clock from fb, reset released at 1 ns
    frac_bits = bits_msb_first(FRAC, 8)
    nint_bits = bits_msb_first(NINT, 5)
    gain_bits = bits_msb_first(gain, 9)
    const = ["k_hi" if b else "k_lo" for b in [1] + frac_bits + nint_bits + gain_bits]
    lines += [
        "vrstn rstn 0 pwl(0 0 1n 0 1.02n %g)" % vdd,
        ".model lg_adc adc_bridge(in_low=%g in_high=%g rise_delay=1p fall_delay=1p)" % (
            vdd / 2, vdd / 2),
        # the register block's constant words (mode, fraction, integer part, gain) as levels
        # through the same bridge as the clock: XSPICE serves only the logic and its bridges
        "vkhi khi 0 %g" % vdd, "vklo klo 0 0",
        "aclk [fb rstn khi klo] [d_clk d_rstn k_hi k_lo] lg_adc",
        "aacc [d_clk d_rstn %s] [d_n4 d_n3 d_n2 d_n1 d_n0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]"
        " null accum" % " ".join(const),
        ".model accum d_cosim simulation=\"ivlng\" sim_args=[\"%s\"] delay=1p" % vvp,
        # the logic's outputs reach the divider and the DTC through bridges with 20 ps edges
        # (d_cosim's own output delay is 1 ps); their levels settle long before they are used
        "adac [d_n4 d_n3 d_n2 d_n1 d_n0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]"
        " [n4 n3 n2 n1 n0 code7 code6 code5 code4 code3 code2 code1 code0] lg_dac_d",
        ".model lg_dac_d dac_bridge(out_low=0 out_high=%g out_undef=%g input_load=1f"
        " t_rise=20p t_fall=20p)" % (vdd, vdd / 2),
    ]
    lines += ["cw_%s %s 0 {cwire}" % (n, n) for n in
              ["n%d" % k for k in range(5)] + ["code%d" % k for k in range(8)]]
    lines += [
        ".ic v(xrudi.vctrl)=%g v(xrudi.xlpf.vc1)=%g v(xrudi.p0)=0 v(xrudi.p4)=%g" % (
            vctrl0, vctrl0, vdd) + (
            " v(xrudi.xvco.ibf)=%g" % p["vco_ibf"] if c.get("vco_ibf", True) else ""),
        ".tran 1p %gn 0 %s" % (tstop_ns, MAX_STEP),
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "wrdata %s v(ref) v(fb) v(ck0) v(xrudi.vctrl)" % wr,
        ".endc", ".end", ""]
    return "\n".join(lines)


def read_wrdata(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 5 or data.shape[0] < 100:
        raise spice.SimulationError("%s: too little data" % path)
    return data


def build_vvp(folder):
    """Compile the accumulator for d_cosim (lower-case name: ngspice lowers sim_args)."""
    out = pathlib.Path(folder) / "rudi_accum.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(out), str(ROOT / "rtl" / "rudi_accum.sv")]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0:
        raise spice.SimulationError("iverilog failed: %s" % proc.stderr)
    return out.name


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--behavioural", default="", help="blocks to swap for stand-ins (studies)")
    ap.add_argument("--cycles", type=int, default=int(os.environ.get("RUDI_LOOP_CYCLES", CYCLES)),
                    help="reference cycles of pass 2 (RUDI_LOOP_CYCLES sets it too, for studies)")
    args = ap.parse_args()
    beh = [b for b in (args.behavioural or os.environ.get("RUDI_BEHAVIOURAL", "")).split(",") if b]
    for b in beh:
        if b not in BLOCKS:
            raise SystemExit("unknown block %s" % b)

    t_start = time.time()
    c = spice.corner()
    # the transistor VCO's bias filter node is preset; a behavioural VCO has none
    c["vco_ibf"] = "vco" not in beh
    folder = c["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / "loop_cells.sp"
    netlist_path.write_text(netlist_text(c, beh))
    n_frac = NINT + FRAC / 256.0
    f_target = n_frac * c["fref"]
    tref_ns = 1e9 / c["fref"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        p = presets(c, netlist_path, folder, f_target, pool)
    tv = 1.0 / f_target
    gain = int(round(tv / p["lsb"]))
    if not 100 <= gain <= 255:
        raise spice.SimulationError("DTC gain word %d out of range (lsb %.3f ps)" % (
            gain, p["lsb"] * 1e12))
    print("preset_band = %d" % p["band"])
    print("preset_vctrl_v = %.4f" % p["vctrl"])
    print("preset_kvco_ghz_per_v = %.4f" % (p["kvco"] / 1e9))
    print("preset_dtc_lsb_ps = %.4f" % (p["lsb"] * 1e12))
    print("preset_dtc_gain = %d" % gain)
    sys.stdout.flush()

    vvp = build_vvp(folder)

    # pass 1: open loop, for the frequency at the preset, the phase of fb and the reference
    # receiver's delay (the source's rising crossings fall at whole reference periods)
    t1_ns = T_ENABLE_NS + 4 * tref_ns
    wr1 = "pass1.dat"
    spice.run(folder, "pass1", loop_deck(c, netlist_path, p, gain, p["vctrl"], None,
                                         0.0, t1_ns, wr1, vvp))
    d1 = read_wrdata(folder / wr1)
    ck1 = measure.edges(d1[:, 0], d1[:, 3], c["vdd"] / 2)
    ck1 = ck1[ck1 > 3e-9]
    if len(ck1) < 20:
        raise spice.SimulationError("pass 1: the VCO gave %d edges" % len(ck1))
    f1 = (len(ck1) - 1) / (ck1[-1] - ck1[0])
    # vctrl is not quite the preset during pass 1 (the supply ramp couples into it, and it leaks
    # on the filter while the pump is off): f1 belongs to vctrl's mean over the same window
    t1d, v1d = d1[:, 0], d1[:, 4]
    inwin = (t1d >= ck1[0]) & (t1d <= ck1[-1])
    v1_mean = float(np.trapezoid(v1d[inwin], t1d[inwin]) / (t1d[inwin][-1] - t1d[inwin][0]))
    vctrl_target = v1_mean + (f_target - f1) / p["kvco"]
    ref1 = measure.edges(d1[:, 0], d1[:, 1], c["vdd"] / 2)
    ref1 = ref1[ref1 > 2 * tref_ns * 1e-9]
    if len(ref1) < 2:
        raise spice.SimulationError("pass 1: %d reference edges" % len(ref1))
    d_rx = float(np.median(ref1 - np.round(ref1 * c["fref"]) / c["fref"]))
    fb1 = measure.edges(d1[:, 0], d1[:, 2], c["vdd"] / 2)
    fb1 = fb1[fb1 > T_ENABLE_NS * 1e-9]
    if len(fb1) < 2:
        raise spice.SimulationError("pass 1: %d feedback edges after the start" % len(fb1))
    # with the corrected vctrl the fb edge moves by about (f1 - f_target)/f_target * elapsed
    t_fb = fb1[0] + (f1 / f_target - 1.0) * fb1[0]
    t_ref_first = t_fb + START_ERROR_PS * 1e-12          # at the PFD's input
    t_en = t_ref_first - 0.5 * tref_ns * 1e-9
    # the initial condition that puts vctrl at its target when the pump is enabled, as pass 1
    # shows vctrl moving from its initial condition to t_en
    vctrl0 = p["vctrl"] + vctrl_target - float(np.interp(t_en, t1d, v1d))
    print("pass1_f_ghz = %.5f" % (f1 / 1e9))
    print("ref_receiver_delay_ps = %.2f" % (d_rx * 1e12))
    print("target_vctrl_v = %.4f" % vctrl_target)
    print("start_vctrl_v = %.4f" % vctrl0)
    sys.stdout.flush()

    # pass 2: the closed loop
    tstop = t_ref_first * 1e9 + args.cycles * tref_ns + 0.5
    wr2 = "pass2.dat"
    t_sim = time.time()
    spice.run(folder, "pass2", loop_deck(c, netlist_path, p, gain, vctrl0, t_en * 1e9,
                                         (t_ref_first - d_rx) * 1e9, tstop, wr2, vvp))
    sim_s = time.time() - t_sim
    d2 = read_wrdata(folder / wr2)
    t = d2[:, 0]
    ref = measure.edges(t, d2[:, 1], c["vdd"] / 2)
    fb = measure.edges(t, d2[:, 2], c["vdd"] / 2)
    ck = measure.edges(t, d2[:, 3], c["vdd"] / 2)
    ref = ref[ref > t_en]
    fig = measure.lock_figures(ref, fb, ck, n_frac, c["fref"], last=LAST)
    # the phase error at the first compared edge: the fb edge nearest the first ref edge
    k = int(abs(fb - ref[0]).argmin())
    initial = abs(ref[0] - fb[k]) * 1e12
    # a small summary of vctrl and phase error against time for the plot
    pe = []
    for tr in ref:
        j = int(abs(fb - tr).argmin())
        pe.append((tr, (tr - fb[j]) * 1e12, float(np.interp(tr, t, d2[:, 4]))))
    np.savetxt(folder / "lock_trace.csv", np.array(pe), delimiter=",",
               header="t_s,ref_minus_fb_ps,vctrl_v", comments="")
    source = "behavioural " + ",".join(beh) if beh else "transistors"
    print("source: %s" % source)
    print("initial_phase_error_ps = %.2f" % initial)
    print("phase_error_ps = %.3f" % fig.phase_error_ps)
    print("freq_error_ppm = %.3f" % fig.freq_error_ppm)
    print("pass2_sim_minutes = %.2f" % (sim_s / 60))
    print("bench_minutes = %.2f" % ((time.time() - t_start) / 60))
    if initial < 100.0:
        print("error: the loop started with %.1f ps of phase error, less than 100 ps" % initial)
        return 1
    for f in (wr1, wr2):
        (folder / f).unlink()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as e:
        print("error: %s" % e)
        sys.exit(1)
