"""The loop model's command line: one corner, one output frequency.

    python -m model CORNER F_GHZ [--to F2_GHZ] [--plots DIR] [--params FILE]
    rudi-model CORNER F_GHZ ...                  (the same, as the installed entry point)

CORNER names a parameter file of the package, model/params/CORNER.json (written by
benches/model.py from the corner's schematic block runs); F_GHZ is the output frequency, 3.0 to
4.0 GHz, programmed as the nearest N = nint + frac / 256 of the reference. The run, each part by
model/rows.py's own functions (as the model bench runs them):
  cold start     rows.cold_start: reset, RATE, GAIN and run (docs/sequence.md's cold start),
                 bias wait with hold, band search and acquisition from vctrl = 0 (noise off);
                 the time to within 100 ppm, the worse of the GAIN word's start errors
                 (rows.GAIN_START_ERRORS: one VCO period in the corner's LSB, +-5 %)
  rate change    rows.relock: a cold start to F_GHZ, then a RATE write to F2_GHZ (default: the
                 end of the range farther from F_GHZ); the time from the write to within
                 100 ppm, the worse of the start errors
  jitter         noise.jitter_estimate in the band that the cold start's search chose, and
                 rows.jitter_rows over every band that gives the frequency (the worst): an
                 estimate from simulated sensitivities (the oscillator's impulse sensitivity
                 function) and device noise (.noise) through the loop model
  spur           rows.trim_run at each of rows.GAIN_START_ERRORS: the largest spur after the LMS
                 trim (noise off), and the trimmed gain's error; the worst of them (not run
                 at an integer N, where there is no fractional phase to cancel)
Each figure is printed as `name = value (source ...)`, from the model, with the parameter file
named. With --plots DIR: DIR/cold_start.png, DIR/rate_change.png, DIR/phase_noise.png.
Exit status: 0 when every figure was made, 1 when one could not be (the rest are printed), 2 on
bad arguments (a corner the package has no parameter file for, a frequency outside 3.0 to
4.0 GHz, an unreadable --params file).
"""
import argparse
import json
import pathlib
import sys
import time

F_MIN_GHZ, F_MAX_GHZ = 3.0, 4.0


def params_dir():
    """The package's parameter files: model/params/ beside this file, wherever it is installed."""
    return pathlib.Path(__file__).resolve().parent / "params"


def corners():
    """The corners that the package has a parameter file for."""
    return sorted(p.stem for p in params_dir().glob("*.json"))


def corner_file(corner):
    """model/params/CORNER.json of the package; ValueError naming the corners it has."""
    have = corners()
    if corner not in have:
        raise ValueError("corner %r is not in the package: its parameter files (%s) are for %s"
                         % (corner, params_dir(), ", ".join(have) if have else "no corner"))
    return params_dir() / ("%s.json" % corner)


def load(path):
    """The parameter dict of a file (model/params' schema, checked by loop.check_params)."""
    from model import loop
    try:
        p = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as e:
        raise ValueError("parameter file %s: %s" % (path, e))
    try:
        loop.check_params(p)
    except loop.ParamsError as e:
        raise ValueError("parameter file %s: %s" % (path, e))
    return p


def default_second(f_ghz):
    """The rate change's default target: the end of the range farther from f_ghz."""
    return F_MAX_GHZ if f_ghz < 0.5 * (F_MIN_GHZ + F_MAX_GHZ) else F_MIN_GHZ


def ghz(text):
    try:
        v = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError("%r is not a number (GHz)" % text)
    if not F_MIN_GHZ <= v <= F_MAX_GHZ:
        raise argparse.ArgumentTypeError("%s GHz is outside the output range, %.1f to %.1f GHz"
                                         % (text, F_MIN_GHZ, F_MAX_GHZ))
    return v


def parser(prog=None):
    ap = argparse.ArgumentParser(
        prog=prog, description="RUDI's loop model at one corner and output frequency: cold "
        "start, rate change, jitter estimate and fractional spur (figures from the model, "
        "parameters from the corner's schematic block runs).")
    ap.add_argument("corner", help="a corner of the package's parameter files (%s)"
                    % ", ".join(corners()))
    ap.add_argument("f_ghz", type=ghz, metavar="F_GHZ",
                    help="output frequency, %.1f to %.1f GHz" % (F_MIN_GHZ, F_MAX_GHZ))
    ap.add_argument("--to", type=ghz, metavar="F2_GHZ", dest="f2_ghz",
                    help="the rate change's target (default: the end of the range farther "
                         "from F_GHZ)")
    ap.add_argument("--plots", type=pathlib.Path, metavar="DIR",
                    help="draw cold_start.png, rate_change.png and phase_noise.png into DIR")
    ap.add_argument("--params", type=pathlib.Path, metavar="FILE",
                    help="a parameter file of the same schema instead of the package's (one "
                         "that bench model wrote in its run folder); CORNER must be its corner")
    return ap


def main(argv=None, prog=None):
    ap = parser(prog)
    args = ap.parse_args(argv)
    try:
        path = args.params.resolve() if args.params else corner_file(args.corner)
        p = load(path)
    except ValueError as e:
        ap.error(str(e))
    if p.get("corner") != args.corner:
        ap.error("parameter file %s is for corner %r, not %r" % (path, p.get("corner"),
                                                                  args.corner))
    from model import noise, rows
    t0, c0 = time.time(), time.process_time()
    f2_ghz = args.f2_ghz if args.f2_ghz is not None else default_second(args.f_ghz)
    fref = float(p["fref_hz"])
    nint, frac = rows.program(args.f_ghz * 1e9, fref)
    n2, r2 = rows.program(f2_ghz * 1e9, fref)
    if (n2, r2) == (nint, frac):
        ap.error("the rate change's target %.4f GHz programs the same N as %.4f GHz" % (
            f2_ghz, args.f_ghz))
    f1 = (nint + frac / 256) * fref
    f2 = (n2 + r2 / 256) * fref
    name = path.name
    src = "model, parameter file %s" % name
    print("RUDI loop model (model/loop.py, closed by the logic's Python mirror model/ctrl.py): "
          "every figure below is from the model, not from a transistor run")
    print("parameter file: %s (corner %s, %.3f V, %.0f C; source: %s block runs, generated by "
          "%s), read from %s" % (name, p["corner"], p["vdd_v"], p["temp_c"], p.get("source", "?"),
                                 p.get("generator", "?"), path))
    print("output: %.4f GHz asked, N = %d + %d/256 programmed: %.6f GHz (fref %.0f MHz)" % (
        args.f_ghz, nint, frac, f1 / 1e9, fref / 1e6))
    sys.stdout.flush()
    failed, got = [], {}

    def part(label, fn):
        try:
            got[label] = fn()
        except (rows.RowError, ValueError) as e:
            failed.append(label)
            print("error: %s: %s" % (label, e))
        sys.stdout.flush()
        return got.get(label)

    def worst_of_starts(fn):
        """fn(start_error) at each of rows.GAIN_START_ERRORS: (the slower result, its start
        error, {start error: us})."""
        each = {e: fn(e) for e in rows.GAIN_START_ERRORS}
        w = max(each, key=lambda e: each[e][0])
        return each[w], w, {e: v[0] for e, v in each.items()}

    def starts(w, each):
        return "the worse of the GAIN word's start errors, %s (%s)" % (
            "%+.0f %%" % (w * 100), ", ".join("%+.0f %%: %.3f us" % (e * 100, v)
                                              for e, v in each.items()))
    r = part("cold start", lambda: worst_of_starts(
        lambda e: rows.cold_start(p, f1, start_error=e)))
    if r:
        (us, tr, _), w, each = r
        got["cold start"] = r[0]
        print("cold_start_us = %.4f  (%s: from reset and vctrl = 0 to within %g ppm of %.6f GHz, "
              "band %d, RATE, GAIN and CTRL written as docs/sequence.md's cold start, %s; noise "
              "off)" % (us, src, rows.PPM, f1 / 1e9, tr["band"][-1], starts(w, each)))
    r = part("rate change", lambda: worst_of_starts(
        lambda e: rows.relock(p, f1, f2, start_error=e)))
    if r:
        (us, info, _), w, each = r
        got["rate change"] = r[0]
        print("relock_us = %.4f  (%s: RATE write %.6f -> %.6f GHz to within %g ppm, band %d -> "
              "%d, after the cold start; %s; noise off)" % (
                  us, src, f1 / 1e9, f2 / 1e9, rows.PPM, info["band_from"], info["band_to"],
                  starts(w, each)))
    icp = rows.icp_for(nint)
    est = "estimate from simulated sensitivities (the oscillator's impulse sensitivity " \
          "function) and device noise (.noise), through the loop model, parameter file %s" % name
    if "cold start" in got:
        band = got["cold start"][1]["band"][-1]
        r = part("jitter", lambda: noise.jitter_estimate(p, band, f1, icp))
        if r:
            print("jitter_ps = %.4f  (%s: rms from %.0f kHz to %.0f MHz in band %d, the cold "
                  "start's, pump code %d; by source (ps rms): %s)" % (
                      r["jitter_ps"], est, r["band_hz"][0] / 1e3, r["band_hz"][1] / 1e6, band,
                      icp, ", ".join("%s %.3f" % kv for kv in r["by_source_ps"].items())))
    else:
        failed.append("jitter")
        print("error: jitter: not made (it is taken in the cold start's band)")
    r = part("jitter, every band", lambda: rows.jitter_rows(p, grid=(f1,), band_edges=False))
    if r:
        print("jitter_worst_band_ps = %.4f  (%s: the worst over every band that gives %.6f GHz "
              "within %.2f..%.2f V, bands %s: band %d)" % (
                  r["jitter_ps"], est, f1 / 1e9, *rows.loop_vctrl(p),
                  ", ".join(map(str, rows.serving_bands(p, f1))), r["worst"]["band"]))

    def spur():
        return {e: rows.trim_run(p, nint, frac, e)[:2] for e in rows.GAIN_START_ERRORS}
    r = None
    if frac == 0:
        print("note: N is an integer: the fractional spur and the DTC gain trim do not apply "
              "(no fractional phase to cancel), and were not run")
    else:
        r = part("spur", spur)
    if r:
        ws = max(r, key=lambda e: r[e][0]["dbc"])
        wg = max(r, key=lambda e: r[e][1]["pct"])
        sp = r[ws][0]
        each = "; ".join("from %+.0f %%: %.2f dBc, %s" % (
            e * 100, r[e][0]["dbc"], ("trim_done at %.2f us" % r[e][1]["t_trim_us"])
            if r[e][1]["trim_done"] else "no trim_done in %d reference cycles"
            % rows.TRIM_MAX_CYCLES) for e in r)
        print("spur_dbc = %.3f  (%s: the largest spur from %.0f kHz to %.1f MHz after the LMS "
              "trim, at %.3f MHz, rbw %.0f kHz, the worst of the GAIN word's start errors: %s; "
              "noise off)" % (
                  sp["dbc"], src, sp["band_hz"][0] / 1e3, sp["band_hz"][1] / 1e6,
                  sp["f_hz"] / 1e6, sp["rbw_hz"] / 1e3, each))
        g = r[wg][1]
        print("gain_error_pct = %.4f  (%s: the DTC gain word after the trim, the worse of at "
              "trim_done, %.3f, and over the record, %.3f, against one VCO period in the "
              "local slope of the codes used, %.3f (rows.trim_run); against the end-point "
              "LSB's %.3f: %.4f %%; the worst of the start errors)" % (
                  g["pct"], src, g["gain_done"], g["gain"], g["ideal_local"], g["ideal"],
                  g["pct_endpoint"]))
    sys.stdout.flush()
    if args.plots:
        try:
            drawn = draw(args.plots, p, name, got, f1, f2, icp)
            print("plots (model, parameter file %s): %s" % (name, ", ".join(map(str, drawn))))
        except Exception as e:                        # noqa: BLE001 -- reported, exit 1
            failed.append("plots")
            print("error: plots: %s: %s" % (e.__class__.__name__, e))
    print("run time: %.1f s wall, %.1f s CPU" % (time.time() - t0, time.process_time() - c0))
    if failed:
        print("error: not made: %s" % ", ".join(failed))
        return 1
    return 0


def draw(folder, p, name, got, f1, f2, icp):
    """The plots of the parts that were made; raises if a part they need is missing."""
    from model import plots
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    label = "loop model; parameters: %s (corner %s, schematic block runs)" % (name, p["corner"])
    out = []
    if "cold start" in got:
        us, tr, _ = got["cold start"]
        out.append(plots.cold_start(folder / "cold_start.png", tr, us, f1, label))
    if "rate change" in got:
        us, info, tr = got["rate change"]
        out.append(plots.rate_change(folder / "rate_change.png", tr, info, us, f1, f2, label))
    if "jitter" in got:
        out.append(plots.phase_noise(folder / "phase_noise.png", p, got["jitter"], icp, label))
    if len(out) < 3:
        raise RuntimeError("drawn only %s: the parts the others need were not made"
                           % ", ".join(map(str, out)) if out else "nothing drawn")
    return out


if __name__ == "__main__":
    sys.exit(main())
