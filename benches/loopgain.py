#!/usr/bin/env python3
"""Bench `loopgain`: the loop model's bandwidth and phase margin at the point that signoff gives,
from this point's own block runs: the part of bench model that the rows loop_bandwidth and
loop_phase_margin rest on, so that the project's rows x_loop_bandwidth and x_loop_phase_margin
hold them at every crossing of the supply's and the temperature's ends, where a whole bench
model (some 28 ngspice CPU-minutes a point) is too costly to run twelve times in CI.

Run by signoff as a command bench (cells vco, phase_buf, bias, cp, lpf, dtc):
    signoff sim signoff/rudi.toml loopgain --corner ss_hot --at temp=-20 --at vdd=0.665

1. Block runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, each by the function that bench model
   takes for the same figure, at the same settings (benches/model.py), in $SIGNOFF_DIR:
     vco.all_tuning_curves   every band's frequency at model.VCO_VCTRL_V (the bias cell, the VCO,
                             the phase buffers into their lanes)
     blocks.pump_currents    i_up, i_dn of every pump code at model.CP_VCTRL_V (DC, the bias
                             cell's ib_cp into the pump)
     dtc.code_delays         the delay of code 0 at model.DTC_FCLK_HZ (one run): the loop's delay
                             (model/linear.py loop_delay) takes it
   R1, C1, C2 from the lpf cell of $SIGNOFF_NETLIST with the corner's rscale and cscale
   (model.lpf). Nothing is read from another bench's run.
2. The rows: model/rows.py loop_rows on those figures, the function and grid of bench model's
   rows (every output frequency of 3.0 to 4.0 GHz in 10 MHz steps and every band's two ends,
   every band that gives it within the loop's vctrl range, the pump code of the logic's
   ICP_BY_NINT): bandwidth_mhz twice (lowest, highest) and phase_margin_deg, each with where it
   lies; the pump-code table beside them (rows.icp_table, a design aid, no row). Source: model,
   parameters from this point's schematic block runs.
   Bench model's own figures at a point differ from these only by its DTC code-0 delay, which it
   takes from its run of all 256 codes (the same deck, other codes before and after): the
   loop's delay moves by that difference alone.
Printed beside them: ngspice_cpu_minutes (this bench's runs, from their logs). It writes the
figures it measured to $SIGNOFF_DIR/loopgain_params.json (generated; the parts of a parameter file
that loop_rows reads). Exit status 1 when a block run or a row can't be made.
"""
import concurrent.futures
import json
import pathlib
import sys
import time
import traceback

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:] = [str(ROOT)] + [x for x in sys.path if pathlib.Path(x or ".").resolve() !=
                             ROOT / "benches"]

from benches import blocks, dtc, model as mbench, spice, vco  # noqa: E402
from model import loop, rows  # noqa: E402

SOURCE = "model, parameters from this point's schematic block runs (bench loopgain)"
WORKERS = 4     # the tuning curves' own pool (vco.WORKERS) waits for the run's ngspice slots
                # like every other run (benches/spice.py), so no more run at once than cores


def measure(c, net, folder):
    """The parameter file's parts that loop_rows reads: fref_hz, vdd_v, vco, cp, lpf and
    dtc.delay_s (code 0 alone). Raises spice.SimulationError when a run can't be measured."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        fv = pool.submit(vco.all_tuning_curves, c, net, folder, mbench.VCO_VCTRL_V)
        fd = pool.submit(dtc.code_delays, c, net, folder, [0], mbench.DTC_FCLK_HZ)
        fc = [pool.submit(blocks.pump_currents, c, net, folder, k, mbench.CP_VCTRL_V)
              for k in range(4)]
        f_vco = fv.result()
        d0 = fd.result()
        cps = [x.result() for x in fc]
    if len(d0) != 1 or not 0 < d0[0] < 1e-8:
        raise spice.SimulationError("dtc code 0: delay %r, not one delay of 0..10 ns" % (d0,))
    return {
        "corner": c["name"], "generator": "benches/loopgain.py", "source": "schematic",
        "vdd_v": c["vdd"], "temp_c": c["temp"], "fref_hz": c["fref"],
        "vco": {"vctrl_v": list(mbench.VCO_VCTRL_V),
                "f_hz": [[float(x) for x in row] for row in f_vco],
                "loop_vctrl_v": [float(vco.VLO), float(vco.VHI)]},
        "cp": {"vctrl_v": list(mbench.CP_VCTRL_V),
               "i_up_a": [list(map(float, u)) for u, _ in cps],
               "i_dn_a": [list(map(float, dn)) for _, dn in cps]},
        "lpf": mbench.lpf(c),
        "dtc": {"delay_s": [float(d0[0])]},
    }


def row_lines(p):
    """The printed lines of the rows on P (a dict as measure gives): notes, then bandwidth_mhz
    (lowest), bandwidth_mhz (highest) and phase_margin_deg. Raises rows.RowError (or
    ValueError from the linear loop) when a row can't be made, or when a band's measured frequency
    does not rise at every step of vctrl (loop_rows would leave such a band out as serving no
    frequency)."""
    for b, f in enumerate(p["vco"]["f_hz"]):
        if len(f) != len(p["vco"]["vctrl_v"]) or any(y <= x for x, y in zip(f, f[1:])):
            raise rows.RowError("band %d: the measured frequency does not rise with vctrl at "
                                "every level: %s" % (b, ", ".join("%.4g" % x for x in f)))
    r = rows.loop_rows(p)
    out = ["note: loop rows over %d band/frequency points (3.0 to 4.0 GHz every 10 MHz and every "
           "band's ends, every band within %.2f..%.2f V; %s); lowest bandwidth: %s; highest: %s; "
           "lowest margin: %s" % (r["points"], *rows.loop_vctrl(p), SOURCE,
                                  r["where"]["bandwidth_lowest"], r["where"]["bandwidth_highest"],
                                  r["where"]["phase_margin"]),
           "note: R1 %.1f ohm, C1 %.2f pF, C2 %.3f pF (the lpf cell with rscale %g, cscale %g); "
           "DTC code-0 delay %.2f ps" % (p["lpf"]["r1_ohm"], p["lpf"]["c1_f"] * 1e12,
                                         p["lpf"]["c2_f"] * 1e12, p.get("rscale", float("nan")),
                                         p.get("cscale", float("nan")),
                                         p["dtc"]["delay_s"][0] * 1e12)]
    t = rows.icp_table(p, grid=rows.F_GRID_HZ[::2])
    out.append("note: a pump code for each integer part whose bandwidths sit best in 2..6 MHz "
               "(a design aid for the logic's ICP_BY_NINT; no row rests on it): %s" % ", ".join(
                   "N %d: code %d (%.2f..%.2f MHz)" % (n, v[0], v[1] / 1e6, v[2] / 1e6)
                   for n, v in t.items()))
    out += ["bandwidth_mhz = %.4f" % r["bandwidth_mhz_lowest"],
            "bandwidth_mhz = %.4f" % r["bandwidth_mhz_highest"],
            "phase_margin_deg = %.3f" % r["phase_margin_deg"]]
    return out


def main():
    t0 = time.time()
    try:
        c = spice.corner()
        folder = c["dir"]
        folder.mkdir(parents=True, exist_ok=True)
        p = measure(c, c["netlist"], folder)
        p["rscale"], p["cscale"] = c["rscale"], c["cscale"]
    except Exception as e:                            # noqa: BLE001 -- any block's failure
        traceback.print_exc(file=sys.stdout)
        print("error: block measurement failed: %s: %s" % (e.__class__.__name__, e))
        return 1
    print("note: point %s, %.3f V, %g C, rscale %g, cscale %g, cwire %g F; block runs in %s, "
          "%.1f minutes (wall)" % (c["name"], c["vdd"], c["temp"], c["rscale"], c["cscale"],
                                   c["cwire"], folder, (time.time() - t0) / 60))
    (folder / "loopgain_params.json").write_text(json.dumps(p, indent=1) + "\n")
    try:
        cpu = sum(sec for sec, _ in mbench.cpu_by_part(folder).values())
        lines = row_lines(p)
    except Exception as e:                            # noqa: BLE001 -- reported, bench fails
        traceback.print_exc(file=sys.stdout)
        print("error: loop rows: %s: %s" % (e.__class__.__name__, e))
        return 1
    for ln in lines:
        print(ln)
    print("ngspice_cpu_minutes = %.2f" % (cpu / 60))
    print("source: %s" % SOURCE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
