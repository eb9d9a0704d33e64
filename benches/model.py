#!/usr/bin/env python3
"""Bench `model`: the loop model's rows at the corner that signoff gives, with every parameter
measured on this corner's schematic blocks in this run.

Run by signoff as a command bench (every block in `cell`):
    signoff sim signoff/rudi.toml model --corner tt

1. Block measurements through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, by the block owners'
   functions (each uses benches/spice.py run() and raises spice.SimulationError when it can't
   measure):
     vco.all_tuning_curves       every band's frequency at VCO_VCTRL_V (the vco bench's
                                 levels and sweep), run here
     dtc.all_code_delays         the delay of every code 0..255 (INL in it) at DTC_FCLK_HZ,
                                 run here
     blocks.pump_currents        i_up, i_dn of every pump code at CP_VCTRL_V
     blocks.pfd_pulse            up/dn pulse width at zero phase error
     blocks.early_threshold      how far fb comes before ref where the early sampler flips
     blocks.hold_level           the vctrl that hold parks
     noise_vco.vco_noise         free-running phase noise (ISF and .noise) at the lock point
     noise_cp.cp_noise, ref_noise  pump current noise at the lock point, reference edge noise
     noise_dtc.dtc_noise         DTC edge noise
   Every one of these runs is this bench run's own, in $SIGNOFF_DIR: nothing is read from another
   bench's run. The pump noise takes the pulse width that pfd_pulse measured (cp_noise pulse_s).
   After them the bench prints the ngspice CPU of its runs by part (cpu_by_part, read from the
   runs' logs): a note, and ngspice_cpu_minutes_dtc_codes (the 256 codes' runs) and
   ngspice_cpu_minutes_blocks (every other run of the bench). docs/notes/model-bench-cpu.md has
   the figures.
   R1, C1, C2 come from the lpf cell of $SIGNOFF_NETLIST with the corner's rscale and cscale.
   And, where their owners provide them, dtc.bypass_delay (dtc_en = 0), mmd.clk_to_div and
   blocks.hold_settle (the hold approach's time constant); without them the model uses the code-0
   delay for the bypass, retimes on the next VCO edge and takes the hold time constant from the
   cp.sp header's settling figure (each says so in the parameter file's notes). A needed
   function that does not exist fails the bench ("not available: ..."): no figure is invented.
2. The parameter file: $SIGNOFF_DIR/model/params/CORNER.json (with --write-params also
   model/params/CORNER.json of the project, the committed copy; generated, with this script named
   as its generator).
3. The rows (model/rows.py): printed as `name = number`, bandwidth_mhz twice (lowest, highest).
   Beside them the integer mode's figures (int_bandwidth_mhz_lowest, _highest,
   int_phase_margin_deg, int_jitter_ps; rows.integer_rows), which no row of the specification's
   judges.
Exit status 1 when a measurement or a row can't be made; the rows that could be made are printed.
"""
import argparse
import concurrent.futures
import importlib
import json
import math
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
          ("noise_vco", "vco_noise"), ("noise_cp", "cp_noise"), ("noise_cp", "ref_noise"),
          ("noise_dtc", "dtc_noise")]
OPTIONAL = [("dtc", "bypass_delay"), ("mmd", "clk_to_div"), ("blocks", "hold_settle")]
HOLD_FROM_V = 0.15               # hold_settle's start: the time constant of the hold approach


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


def measure(c, fn, net, folder, pool, log):
    """Every block figure the parameter file holds (schematic, this corner, this run)."""
    t0 = time.time()
    fut = {
        "vco": pool.submit(fn["all_tuning_curves"], c, net, folder, VCO_VCTRL_V),
        "dtc": pool.submit(fn["all_code_delays"], c, net, folder, DTC_FCLK_HZ),
        "pfd": pool.submit(fn["pfd_pulse"], c, net, folder),
        "early": pool.submit(fn["early_threshold"], c, net, folder),
        "hold": pool.submit(fn["hold_level"], c, net, folder),
        "ref": pool.submit(fn["ref_noise"], c, net, folder),
        "dtcn": pool.submit(fn["dtc_noise"], c, net, folder),
    }
    cp = [pool.submit(fn["pump_currents"], c, net, folder, k, CP_VCTRL_V) for k in range(4)]
    if "bypass_delay" in fn:
        fut["bypass"] = pool.submit(fn["bypass_delay"], c, net, folder)
    if "clk_to_div" in fn:
        fut["mmd"] = pool.submit(fn["clk_to_div"], c, net, folder)
    if "hold_settle" in fn:
        fut["hold_settle"] = pool.submit(fn["hold_settle"], c, net, folder, HOLD_FROM_V)
    f_vco = fut["vco"].result()
    log("vco tuning curves: 16 bands at %d levels, this bench's own runs in %s" % (
        len(VCO_VCTRL_V), folder))
    d = fut["dtc"].result()
    d = [float(x) for x in d]
    log("dtc code delays: 256 codes at %.1f GHz, this bench's own runs in %s" % (
        DTC_FCLK_HZ / 1e9, folder))
    if len(d) != 256:
        raise spice.SimulationError("code_delays gave %d delays, not 256" % len(d))
    cps = [x.result() for x in cp]
    vco_mod = importlib.import_module("benches.vco")
    p = {
        "corner": c["name"], "generator": "benches/model.py", "source": "schematic",
        "vdd_v": c["vdd"], "temp_c": c["temp"], "fref_hz": c["fref"],
        "vco": {"vctrl_v": VCO_VCTRL_V, "f_hz": [[float(x) for x in row] for row in f_vco],
                "loop_vctrl_v": [float(vco_mod.VLO), float(vco_mod.VHI)]},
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
    # the lock point of the noise runs: the band that gives F_LOCK_HZ nearest mid range
    lo, hi = rows.loop_vctrl(p)
    bands = rows.serving_bands(p, F_LOCK_HZ)
    if not bands:
        raise spice.SimulationError("no band gives %.5f GHz within %.2f..%.2f V" % (
            F_LOCK_HZ / 1e9, lo, hi))
    band = min(bands, key=lambda b: abs(linear.vctrl_for(p, b, F_LOCK_HZ) - 0.5 * (lo + hi)))
    vlock = linear.vctrl_for(p, band, F_LOCK_HZ)
    icp = rows.icp_for(int(F_LOCK_HZ // c["fref"]))
    nv = pool.submit(fn["vco_noise"], c, net, folder, band, vlock)
    nc = pool.submit(fn["cp_noise"], c, net, folder, icp, vlock, p["pfd"]["reset_pulse_s"])
    p["noise"]["vco"] = nv.result()
    p["noise"]["cp"] = nc.result()
    p["noise_point"] = {"band": band, "vctrl_v": vlock, "icp": icp, "f_hz": F_LOCK_HZ}
    if notes:
        p["notes"] = notes
    log("block runs: %.1f minutes (wall)" % ((time.time() - t0) / 60))
    return p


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


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--write-params", action="store_true",
                    help="also write model/params/CORNER.json in the project")
    ap.add_argument("--params", help="skip the block runs and use this parameter file (studies; "
                                     "never a sign-off figure)")
    args = ap.parse_args()
    t_start = time.time()
    cpu0 = time.process_time()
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
        try:
            with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
                p = measure(c, fn, c["netlist"], folder, pool, print)
            loop.check_params(p)
        except Exception as e:                        # noqa: BLE001 -- any block's failure
            traceback.print_exc(file=sys.stdout)
            print("error: block measurement failed: %s: %s" % (e.__class__.__name__, e))
            return 1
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
        w = r["worst"]
        print("note: %s; worst of %d points: band %d at %.3f GHz; by source (ps rms): %s" % (
            noise.LABEL, r["points"], w["band"], w["f_out_hz"] / 1e9,
            ", ".join("%s %.3f" % kv for kv in w["by_source_ps"].items())))
        print("jitter_ps = %.4f" % r["jitter_ps"])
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
        print("note: cold start by target (us): %s" % ", ".join(
            "%.2f GHz %.3f (band %d)" % (f / 1e9, v["us"], v["band"])
            for f, v in r["each"].items()))
        print("cold_start_us = %.4f" % r["cold_start_us"])
    sys.stdout.flush()
    r = group("relock", rows.relock_rows)
    if r:
        print("note: relock by rate change (us): %s" % ", ".join(
            "%.2f->%.2f GHz %.3f (band %d->%d)" % (a / 1e9, b / 1e9, v["us"], v["band_from"],
                                                   v["band_to"])
            for (a, b), v in r["each"].items()))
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
