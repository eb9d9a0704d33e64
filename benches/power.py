#!/usr/bin/env python3
"""Bench `power`: the macro's supply power at 4.0 GHz, every block as transistors and toggling.

Run by signoff as a command bench (every block in `cell`), at the typical corner (the row's):
    signoff sim signoff/rudi.toml power --corner tt
with SIGNOFF_HEADER, SIGNOFF_NETLIST (the cells), SIGNOFF_DIR, SIGNOFF_VDD and the corner's
parameters set.

What is simulated: the whole macro (circuits/rudi.sp: bias, pfd, cp, lpf, vco, phase_buf, mmd,
dtc) in fractional mode at N = NINT + FRAC/256 = 16 + 64/256 = 16.25, 4.0625 GHz from the 250 MHz
reference: a fraction so that the divider toggles between 16 and 17 and the DTC code changes every
reference cycle (a sawtooth of four codes, 0 and about 1/4, 1/2 and 3/4 of a VCO period, repeating
every four reference cycles, so that a window of four reference cycles holds the whole pattern);
1.6 % above 4.0 GHz, so that the figure is not flattered (the ring, the buffers and the divider
draw about in proportion to the frequency). The reference is fed as benches/loop.py feeds
it: a sine source with 50 ohm into the pad's 100 fF and the reference receiver (ref_rx). The
fraction accumulator (rtl/rudi_accum.sv) runs under d_cosim (Icarus), clocked by fb through an
adc_bridge; every logic output that enters the macro (n, code) leaves its dac_bridge through an
lg_drv driver (benches/drivers.sp), and the static controls (dtc_en, cp_en, hold, icp, bias_en)
come from level sources through lg_drv drivers too, the band bits through lg_drv_band. The eight
clocks drive eight lane inputs (benches/lanes.sp). The pump code is ICP (rudi_ctrl's table gives 1
for every ratio today).

Supplies: the macro has one vdd port. The bench writes a copy of the macro (rudi_power.sp) in which
each block's vdd is a port of its own, and feeds every one of them from the bench's vdd source
through its own 0 V source (a current probe). So the bench's vdd source carries the macro, the
logic's drivers and the reference receiver; the lanes' own inverters have a source of their own
and are left out. The logic itself (d_cosim) draws no simulated power and is not in the figure.

Sequence (all at this corner, nothing read from another bench):
1. Presets from short runs: the band and vctrl for the target (the band bisection and the vctrl
   staircase of benches/phases.py: the VCO with the bias cell, phase_buf and the lanes' loads), the
   levels of the blocks' bias filter nodes (ibf of the vco, dtc and cp, where they have one) in
   operation, from a DC operating point of the bias cell and its blocks, and the DTC's LSB from its code delays,
   both as the loop bench measures them (benches/loop.py filter_levels and dtc_lsb); the gain word
   is one VCO period in LSB. The macro decks start from a dead supply (the pfd's dynamic flops
   have no dc operating point), so the bias cell starts with the supply, in 10 to 17 ns: a droop
   run (benches/loop.py filter_presets, the bias on at BIAS_ON_NS) gives each filter's droop and
   the time READY when the filters are back and the bias inputs settled, plus loop.AFTER_BACK_NS.
   The macro decks start each filter node by .ic at its level plus its droop (their 0.5 us time
   constants would still be charging otherwise).
2. Pass 1, open loop (cp_en = 0), to READY + PASS1_WINDOW_NS: the output frequency from READY on
   at the preset vctrl (vctrl is then corrected by the measured gain) and the time of a feedback
   edge at least T_FB_AFTER_NS after READY.
3. Pass 2: the reference is placed START_ERROR_PS after that feedback edge (corrected for the
   frequency change), cp_en rises half a reference period before that first compared edge, and the
   loop runs SETTLE_REF reference cycles before the window of MEAS_REF reference cycles.
Power figures are the mean of vdd x current over that window (whole reference cycles, from a
reference edge at the PFD to the edge MEAS_REF cycles later).

Figures printed (name = number), from the schematic:
  total_mw            mean power from the bench's vdd source over the window (the row's figure)
  power_vco_mw, power_buf_mw, power_dtc_mw, power_mmd_mw, power_pfd_cp_mw, power_bias_mw,
  power_drivers_mw    each block's share (power_pfd_cp_mw: pfd and cp together; drivers: every
                      lg_drv and lg_drv_band of the logic's outputs)
  power_refrx_mw      the reference receiver's share
  power_other_mw      total minus the shares (devices of the macro on its own vdd; 0 today)
  power_lanes_mw      the lanes' own inverters, outside the total, for reference
  f_out_ghz, freq_error_ppm, phase_error_ps   how close to lock the window is (model/measure.py
                      lock_figures over the window's reference cycles: mean output frequency
                      against N fref, and the largest |ref - fb| edge error)
  band, vctrl_preset_v, dtc_gain, cpu_minutes
It exits non-zero when a run fails (spice.run reads the log) or a figure can't be measured.
"""
import concurrent.futures
import math
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop, phases, spice  # noqa: E402
from model import measure  # noqa: E402

NINT = 16
FRAC = 64                  # in 1/256: N = 16.25
ICP = 1                    # pump-current code (icp1 icp0)
BAL_MID = 32               # the pump's balance trim bal5..bal0 at its mid code (no trim)
START_ERROR_PS = 20.0      # aimed phase error at the first compared edge
# The bias cell (circuits/bias.sp) starts from the supply's ramp in 10 to 17 ns: the bench's
# droop run (benches/loop.py filter_presets, bias on at BIAS_ON_NS) gives when the filters are
# back and the bias inputs settled; pass 1 measures from READY = that + loop.AFTER_BACK_NS.
BIAS_ON_NS = 0.5           # bias_en's driver reaches its rail with the supply's 0.5 ns ramp
PASS1_WINDOW_NS = 7.5      # open-loop pass: the output frequency from READY on, and one
T_FB_AFTER_NS = 1.5        # feedback edge at least T_FB_AFTER_NS after READY (every 4 ns)
SETTLE_REF = 2             # reference cycles after the pump is enabled, before the window
MEAS_REF = 4               # reference cycles of the window (one whole fraction pattern)
MAX_STEP = "2p"
BLOCK_SUPPLIES = ("bias", "pfd", "cp", "vco", "buf", "mmd", "dtc")


# ---------------------------------------------------------------------------------------------
# the macro with a supply port for each block
# ---------------------------------------------------------------------------------------------

def macro_ports(text):
    """Port list of `.subckt rudi` (continuation lines joined)."""
    m = re.search(r"^\.subckt\s+rudi\b(.*?)$((?:\n\+.*$)*)", text, re.M | re.I)
    if not m:
        raise spice.SimulationError("no .subckt rudi in circuits/rudi.sp")
    words = (m.group(1) + " " + m.group(2).replace("\n+", " ")).split()
    return words


def powered_macro(text):
    """The macro as `rudi_power`, with vdd_<block> ports: every instance whose first node is
    vdd gets its own supply net."""
    ports = macro_ports(text)
    out, inside, seen = [], False, []
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        ln = lines[i]
        low = ln.strip().lower()
        if low.startswith(".subckt") and low.split()[1] == "rudi":
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
            out.append(".subckt rudi_power " + " ".join(ports))
            out.append("+ " + " ".join("vdd_%s" % b for b in BLOCK_SUPPLIES))
            inside = True
        elif inside and low.startswith(".ends"):
            out.append(".ends rudi_power")
            inside = False
        elif inside and low.startswith("x"):
            w = ln.split()
            if len(w) > 2 and w[1] == "vdd":
                block = w[0][1:].lower()
                if block not in BLOCK_SUPPLIES:
                    raise spice.SimulationError("macro instance %s has no supply probe" % w[0])
                w[1] = "vdd_%s" % block
                seen.append(block)
                ln = " ".join(w)
            out.append(ln)
        else:
            out.append(ln)
        i += 1
    if sorted(seen) != sorted(BLOCK_SUPPLIES):
        raise spice.SimulationError("macro instances on vdd: %s, expected %s" % (
            seen, BLOCK_SUPPLIES))
    return "\n".join(out) + "\n", ports


# ---------------------------------------------------------------------------------------------
# presets
# ---------------------------------------------------------------------------------------------

def header_lines(c, netlist_path):
    return [".include %s" % c["header"], ".include %s" % netlist_path,
            ".include %s" % (ROOT / "benches" / "lanes.sp"),
            ".include %s" % (ROOT / "benches" / "drivers.sp"),
            ".option method=trap"]


# The bias filters' levels and the DTC's LSB are measured as the loop bench measures them
# (benches/loop.py filter_levels, filter_nodes, dtc_lsb): one way for both benches.


# ---------------------------------------------------------------------------------------------
# the macro deck
# ---------------------------------------------------------------------------------------------

def bits_msb_first(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def build_vvp(folder):
    """Compile the accumulator for d_cosim (lower-case name: ngspice lowers sim_args)."""
    out = pathlib.Path(folder) / "rudi_accum.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(out), str(ROOT / "rtl" / "rudi_accum.sv")]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0 or not out.exists():
        raise spice.SimulationError("iverilog failed: %s" % proc.stderr)
    return out.name


def macro_deck(c, netlist_path, macro_path, ports, p, gain, vctrl0, cp_en_ns, ref_first_ns,
               tstop_ns, wr, vvp):
    vdd = c["vdd"]
    tref = 1.0 / c["fref"]
    statics = {"dtc_en": 1, "hold": 0, "bias_en": 1, "icp0": ICP & 1, "icp1": (ICP >> 1) & 1}
    for k in range(4):
        statics["band%d" % k] = (p["band"] >> k) & 1
    # the pump's balance trim at its mid code 32 (the logic does not drive it yet)
    statics.update({"bal%d" % k: (BAL_MID >> k) & 1 for k in range(6)})
    lines = ["* RUDI power bench, corner %s" % c["name"]] + header_lines(c, netlist_path)
    lines += [
        ".include %s" % macro_path,
        # the supply ramps up over 0.5 ns (the pfd's dynamic flops have no dc operating point)
        "vdd vdd 0 pwl(0 0 0.5n %g)" % vdd,
        "vlane vdd_lane 0 pwl(0 0 0.5n %g)" % vdd,
    ]
    lines += ["vm_%s vdd vdd_%s 0" % (b, b) for b in BLOCK_SUPPLIES]
    lines += ["vm_drv vdd vdd_drv 0", "vm_rx vdd vdd_rx 0"]
    lines += [
        "vrefs refs 0 sin(%g %g %g 0 0 %.6f)" % (
            vdd / 2, vdd / 2, c["fref"], (-360.0 * ref_first_ns * 1e-9 / tref) % 360.0),
        "rrefs refs refin 50",
        "cpad refin 0 {100f*cscale}",
        "xrefrx vdd_rx 0 refin ref ref_rx",
    ]
    conn = []
    for port in ports:
        if port in ("vdd", "vss"):
            conn.append({"vdd": "vdd", "vss": "0"}[port])
        elif port in ("ref", "fb", "early") or re.fullmatch(r"ck[0-7]", port):
            conn.append(port)
        elif port in statics or re.fullmatch(r"(n[0-4]|code[0-7])", port) or port == "cp_en":
            conn.append(port)
        else:
            raise spice.SimulationError("macro port %s: the power bench does not know it" % port)
    conn += ["vdd_%s" % b for b in BLOCK_SUPPLIES]
    lines.append("xrudi " + " ".join(conn) + " rudi_power")
    lines += ["cwfb fb 0 {cwire}", "cwearly early 0 {cwire}", "cwref ref 0 {cwire}"]
    lines += ["xl%d vdd_lane 0 ck%d lane_in" % (k, k) for k in range(8)]
    # static controls: level sources into the logic's output drivers
    for name, bit in statics.items():
        drv = phases.band_driver() if name.startswith("band") else "lg_drv"
        lines += ["vi_%s i_%s 0 %g" % (name, name, vdd if bit else 0.0),
                  "xd_%s vdd_drv 0 i_%s %s %s" % (name, name, name, drv)]
    lines += ["vi_cp_en i_cp_en 0 pwl(0 0 %gn 0 %gn %g)" % (cp_en_ns, cp_en_ns + 0.02, vdd),
              "xd_cp_en vdd_drv 0 i_cp_en cp_en lg_drv"]
    # the accumulator: constant words as digital constants, clock from fb, reset released at 1 ns
    const = ["k_hi" if b else "k_lo" for b in
             [1] + bits_msb_first(FRAC, 8) + bits_msb_first(NINT, 5) + bits_msb_first(gain, 9)]
    outs = ["n%d" % k for k in (4, 3, 2, 1, 0)] + ["code%d" % k for k in range(7, -1, -1)]
    lines += [
        "vrstn rstn 0 pwl(0 0 1n 0 1.02n %g)" % vdd,
        ".model lg_adc adc_bridge(in_low=%g in_high=%g rise_delay=1p fall_delay=1p)" % (
            vdd / 2, vdd / 2),
        "vkhi khi 0 %g" % vdd, "vklo klo 0 0",
        "aclk [fb rstn khi klo] [d_clk d_rstn k_hi k_lo] lg_adc",
        "aacc [d_clk d_rstn %s] [%s] null accum" % (" ".join(const),
                                                   " ".join("d_" + o for o in outs)),
        ".model accum d_cosim simulation=\"ivlng\" sim_args=[\"%s\"] delay=1p" % vvp,
        "adac [%s] [%s] lg_dac_d" % (" ".join("d_" + o for o in outs),
                                     " ".join("i_" + o for o in outs)),
        ".model lg_dac_d dac_bridge(out_low=0 out_high=%g out_undef=%g input_load=1f"
        " t_rise=20p t_fall=20p)" % (vdd, vdd / 2),
    ]
    lines += ["xd_%s vdd_drv 0 i_%s %s lg_drv" % (o, o, o) for o in outs]
    lines += [
        ".ic v(xrudi.vctrl)=%g v(xrudi.xlpf.vc1)=%g v(xrudi.p0)=0 v(xrudi.p4)=%g" % (
            vctrl0, vctrl0, vdd)
        + "".join(" v(xrudi.x%s.ibf)=%g" % (b, v) for b, v in sorted(p["filters"].items())),
        ".save v(ref) v(fb) v(ck0) v(xrudi.vctrl) i(vdd) i(vlane) i(vm_drv) i(vm_rx) "
        + " ".join("i(vm_%s)" % b for b in BLOCK_SUPPLIES),
        ".tran 1p %gn 0 %s" % (tstop_ns, MAX_STEP),
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "wrdata %s v(ref) v(fb) v(ck0) v(xrudi.vctrl) i(vdd) i(vlane) i(vm_drv) i(vm_rx) %s" % (
            wr, " ".join("i(vm_%s)" % b for b in BLOCK_SUPPLIES)),
        ".endc", ".end", ""]
    return "\n".join(lines)


COLS = (["t", "ref", "fb", "ck0", "vctrl", "vdd", "lane", "drv", "rx"]
        + list(BLOCK_SUPPLIES))


def read_wave(path):
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[1] != len(COLS) or d.shape[0] < 100:
        raise spice.SimulationError("%s: waveform of shape %s" % (path, getattr(d, "shape", None)))
    path.unlink()
    return {k: d[:, i] for i, k in enumerate(COLS)}


def mean_power(w, key, vdd, t0, t1, sign=1.0):
    """Mean of vdd x a probe's current over [t0, t1] (sign: +1 where it flows into the block)."""
    t = w["t"]
    m = (t >= t0) & (t <= t1)
    if m.sum() < 100:
        raise spice.SimulationError("too few samples in the power window")
    tt, ii = t[m], w[key][m]
    # the window's ends interpolated, so that it spans exactly t0 .. t1
    tt = np.concatenate([[t0], tt, [t1]])
    ii = np.concatenate([[np.interp(t0, t, w[key])], ii, [np.interp(t1, t, w[key])]])
    return sign * vdd * float(np.trapezoid(ii, tt)) / (t1 - t0)


def main():
    t_wall = time.time()
    c = spice.corner()
    folder = c["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / "power_cells.sp"
    netlist_path.write_text(pathlib.Path(c["netlist"]).read_text())
    mtext, ports = powered_macro((ROOT / "circuits" / "rudi.sp").read_text())
    macro_path = folder / "rudi_power.sp"
    macro_path.write_text(mtext)
    n_frac = NINT + FRAC / 256.0
    f_target = n_frac * c["fref"]
    tref = 1.0 / c["fref"]
    vdd = c["vdd"]

    # 1. presets
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        dl = pool.submit(loop.dtc_lsb, c, netlist_path, folder, f_target)
        band, vctrl, kvco = phases.lock_point(c, folder, netlist_path, f_target)
        lsb = dl.result()[0]
    # the bias filters' DC levels (the operating point of the bias cell and its blocks, as the
    # loop bench takes them), then their droop while the bias cell starts with the supply: the macro decks
    # start each filter at its level plus its droop, so that it is at its level when the bias
    # is back, and measure from READY on
    blocks = loop.filter_nodes(netlist_path.read_text())
    levels, filt_deck = loop.filter_levels(c, netlist_path, folder, blocks, vctrl)
    fp = loop.filter_presets(c, netlist_path, folder, list(levels), vctrl, levels, BIAS_ON_NS)
    ready_ns = max(fp["back_ns"], fp["up_ns"]) + loop.AFTER_BACK_NS
    filt = fp["ic"]
    for blk, v in sorted(levels.items()):
        print("bias_filter_%s_level_v = %.5f (%s; preset %.5f, droop %.3f mV)" % (
            blk, v, filt_deck, filt[blk], fp["droop"][blk] * 1e3))
    print("bias_ready_ns = %.3f (filters back %.3f ns, bias settled %.3f ns)" % (
        ready_ns, fp["back_ns"], fp["up_ns"]))
    gain = int(round(1.0 / f_target / lsb))
    # the accumulator's gain word has 9 bits; the codes of this fraction (residues k x FRAC/256)
    # must stay within the DTC's 8 bits
    if not (1 <= gain <= 511 and gain * (256 - FRAC) / 256.0 <= 255):
        raise spice.SimulationError("DTC gain word %d out of range (lsb %.3f ps)" % (
            gain, lsb * 1e12))
    p = {"band": band, "filters": filt}
    print("band = %d" % band)
    print("vctrl_preset_v = %.4f" % vctrl)
    print("kvco_ghz_per_v = %.4f" % (kvco / 1e9))
    print("dtc_lsb_ps = %.4f" % (lsb * 1e12))
    print("dtc_gain = %d" % gain)
    sys.stdout.flush()
    vvp = build_vvp(folder)

    # 2. pass 1, open loop
    # on a 0.5 ns grid, as the fixed 9 ns before: ending at READY + PASS1_WINDOW_NS itself
    # (24.743 ns at tt) the run stopped at its last point ('timestep too small' at the stop time,
    # a step of 2.5e-24 s left)
    pass1_ns = math.ceil(2.0 * (ready_ns + PASS1_WINDOW_NS)) / 2.0
    spice.run(folder, "pass1", macro_deck(c, netlist_path, macro_path, ports, p, gain, vctrl,
                                          pass1_ns + 1, 0.0, pass1_ns, "pass1.dat", vvp))
    w1 = read_wave(folder / "pass1.dat")
    ck1 = measure.edges(w1["t"], w1["ck0"], vdd / 2)
    ck1 = ck1[ck1 > ready_ns * 1e-9]
    if len(ck1) < 20:
        raise spice.SimulationError("pass 1: the VCO gave %d edges" % len(ck1))
    f1 = (len(ck1) - 1) / (ck1[-1] - ck1[0])
    m = (w1["t"] >= ck1[0]) & (w1["t"] <= ck1[-1])
    v1 = float(np.trapezoid(w1["vctrl"][m], w1["t"][m]) / (ck1[-1] - ck1[0]))
    vctrl_target = v1 + (f_target - f1) / kvco
    ref1 = measure.edges(w1["t"], w1["ref"], vdd / 2)
    ref1 = ref1[ref1 > 2e-9]
    if len(ref1) < 2:
        raise spice.SimulationError("pass 1: %d reference edges" % len(ref1))
    d_rx = float(np.median(ref1 - np.round(ref1 * c["fref"]) / c["fref"]))
    fb1 = measure.edges(w1["t"], w1["fb"], vdd / 2)
    fb1 = fb1[fb1 > (ready_ns + T_FB_AFTER_NS) * 1e-9]
    if len(fb1) < 1:
        raise spice.SimulationError("pass 1: no feedback edge after %g ns" % (
            ready_ns + T_FB_AFTER_NS))
    t_fb = fb1[0] + (f1 / f_target - 1.0) * fb1[0]
    t_ref_first = t_fb + START_ERROR_PS * 1e-12
    t_en = t_ref_first - 0.5 * tref
    vctrl0 = vctrl + vctrl_target - float(np.interp(t_en, w1["t"], w1["vctrl"]))
    print("pass1_f_ghz = %.5f" % (f1 / 1e9))
    print("start_vctrl_v = %.4f" % vctrl0)
    sys.stdout.flush()

    # 3. pass 2
    tstop = t_ref_first + (SETTLE_REF + MEAS_REF) * tref + 0.3e-9
    spice.run(folder, "pass2", macro_deck(c, netlist_path, macro_path, ports, p, gain, vctrl0,
                                          t_en * 1e9, (t_ref_first - d_rx) * 1e9, tstop * 1e9,
                                          "pass2.dat", vvp))
    w = read_wave(folder / "pass2.dat")
    ref = measure.edges(w["t"], w["ref"], vdd / 2)
    fb = measure.edges(w["t"], w["fb"], vdd / 2)
    ck = measure.edges(w["t"], w["ck0"], vdd / 2)
    ref = ref[ref > t_ref_first - 0.25 * tref]
    if len(ref) < SETTLE_REF + MEAS_REF + 1:
        raise spice.SimulationError("pass 2: %d reference edges after the enable" % len(ref))
    win = ref[SETTLE_REF:SETTLE_REF + MEAS_REF + 1]
    t0, t1 = float(win[0]), float(win[-1])
    if t_en < ready_ns * 1e-9 or t0 < ready_ns * 1e-9:
        raise spice.SimulationError("pass 2: the pump's enable at %.3f ns or the window at %.3f "
                                    "ns comes before the bias is ready (%.3f ns)" % (
                                        t_en * 1e9, t0 * 1e9, ready_ns))
    fig = measure.lock_figures(win, fb, ck, n_frac, c["fref"], last=MEAS_REF)

    total = mean_power(w, "vdd", vdd, t0, t1, sign=-1.0)
    share = {b: mean_power(w, b, vdd, t0, t1) for b in BLOCK_SUPPLIES + ("drv", "rx")}
    lanes = mean_power(w, "lane", vdd, t0, t1, sign=-1.0)
    other = total - sum(share.values())
    other = 0.0 if abs(other) < 5e-8 else other      # no "-0.0000" from rounding
    print("source: transistors (schematic), N = %d + %d/256 = %.4f, %.5f GHz" % (
        NINT, FRAC, n_frac, f_target / 1e9))
    print("window_start_ns = %.3f" % (t0 * 1e9))
    print("window_stop_ns = %.3f" % (t1 * 1e9))
    print("f_out_ghz = %.5f" % (fig.f_out_hz / 1e9))
    print("freq_error_ppm = %.1f" % fig.freq_error_ppm)
    print("phase_error_ps = %.2f" % fig.phase_error_ps)
    print("power_vco_mw = %.4f" % (share["vco"] * 1e3))
    print("power_buf_mw = %.4f" % (share["buf"] * 1e3))
    print("power_dtc_mw = %.4f" % (share["dtc"] * 1e3))
    print("power_mmd_mw = %.4f" % (share["mmd"] * 1e3))
    print("power_pfd_cp_mw = %.4f" % ((share["pfd"] + share["cp"]) * 1e3))
    print("power_bias_mw = %.4f" % (share["bias"] * 1e3))
    print("power_drivers_mw = %.4f" % (share["drv"] * 1e3))
    print("power_refrx_mw = %.4f" % (share["rx"] * 1e3))
    print("power_other_mw = %.4f" % (other * 1e3))
    print("power_lanes_mw = %.4f" % (lanes * 1e3))
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_minutes = %.2f" % ((r.ru_utime + r.ru_stime) / 60))
    print("wall_minutes = %.2f" % ((time.time() - t_wall) / 60))
    print("total_mw = %.4f" % (total * 1e3))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as e:
        print("error: %s" % e)
        sys.exit(1)
