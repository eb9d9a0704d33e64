#!/usr/bin/env python3
"""Study runs of the LMS DTC gain trim: the logic's Python mirror (model/ctrl.py) closed around the
loop model's Plant (model/loop.py) over start phases, seeds, parameter files, fractions, gain
starts and pump / early-detector offsets. Every figure is from the model. Not a bench and no row
rests on it: docs/notes/logic-lms-start-phase.md cites its runs.

Each run is the trim rows' direct start (model/rows.py trim_run: the band nearest mid range,
vctrl preset, GAIN = one VCO period in the file's mean LSB times (1 + start)), with its three
writes (RATE, GAIN, CTRL) moved by `phase` reference cycles, run for `cycles` reference cycles
(5000: the 20 us of the logic bench's cold start, judged on the gain word at the end, as the
logic bench does), or with --cycles 0 by the trim rows' rule (until trim_done, then 4096 cycles,
the mean gain of the last 1024: model/rows.py trim_run). It prints one line a run and the worst
|gain error| at the end.

    python3 docs/studies/lms_trim_study.py --params tt ss_hot --fracs 1 255 --phases 0-7 \
        --seeds 1 2 3 --starts 5 -5 10 -10 [--iup 0.05] [--thr-ps 1.0] [--noise 0|1] [-j 2]
"""
import argparse
import json
import multiprocessing as mp
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import ctrl as mc, linear, loop, rows  # noqa: E402


def load(name, iup=0.0, thr_ps=0.0):
    p = json.loads((ROOT / "model" / "params" / ("%s.json" % name)).read_text())
    p["cp"]["i_up_a"] = [[v * (1.0 + iup) for v in r] for r in p["cp"]["i_up_a"]]
    p["early"]["threshold_s"] = float(p["early"]["threshold_s"]) + thr_ps * 1e-12
    return p


def _overrides():
    """LMS_SET="EMA_SHIFT=3,GEARS=4": module constants of model/ctrl.py for a side run."""
    import os
    for kv in filter(None, os.environ.get("LMS_SET", "").split(",")):
        k, v = kv.split("=")
        if not hasattr(mc, k):
            raise SystemExit("model/ctrl.py has no %s" % k)
        setattr(mc, k, int(v))


def one(job):
    _overrides()
    name, nint, frac, start, phase, seed, noise, iup, thr_ps, cycles, during = job
    t0 = time.process_time()
    params = load(name, iup, thr_ps)
    fref = float(params["fref_hz"])
    f = (nint + frac / 256) * fref
    bands = rows.serving_bands(params, f)
    lo, hi = rows.loop_vctrl(params)
    band = min(bands, key=lambda b: abs(linear.vctrl_for(params, b, f, (lo, hi)) - 0.5 * (lo + hi)))
    v0 = linear.vctrl_for(params, band, f)
    ideal = 1.0 / (f * float(params["dtc"]["lsb_s"]))
    ctrl = mc.RudiCtrl()
    ctrl.reset()
    writes = [(phase, mc.RATE, mc.rate_word(nint, frac)),
              (phase + 1, mc.GAIN, mc.gain_word(ideal * (1 + start / 100.0))),
              (phase + 2, mc.CTRL, mc.ctrl_word(run=1, frac=1, direct=1, lms_en=1, band=band))]
    plant = loop.Plant(params, seed=seed, noise=bool(noise), vctrl0=v0, record=True)
    rows_spur = None
    if cycles > 0:
        plant, tr = rows.run_closed(params, ctrl, writes, cycles, plant=plant)
    else:
        # the trim rows' rule (model/rows.py trim_run): until trim_done (at most
        # rows.TRIM_MAX_CYCLES), then rows.SPUR_CYCLES more; the mean gain of the last 1024
        plant, tr = rows.run_closed(params, ctrl, writes, rows.TRIM_MAX_CYCLES, plant=plant,
                                    stop=lambda t: bool(t["trim"][-1]))
        n_tc0 = len(plant.rec["tc"])
        plant, tr2 = rows.run_closed(params, ctrl, [], rows.SPUR_CYCLES, plant=plant)
        for key in tr:
            tr[key].extend(tr2[key])
        from model import spectrum
        import numpy as np
        rows_spur = spectrum.largest_spur(np.array(plant.rec["tc"][n_tc0:]),
                                          np.array(plant.rec["tc_phi"][n_tc0:]),
                                          f_min=rows.SPUR_F_MIN_HZ)["dbc"]
    spur = rows_spur if cycles <= 0 else None
    if during:
        # the spur while the trim runs (its dither and offset pattern on): trim_done kept off
        # (LMS_SET=DONE_RATIO=1000000000), the TC edges of the SPUR_CYCLES after `cycles`
        from model import spectrum
        n_tc = len(plant.rec["tc"])
        plant, _ = rows.run_closed(params, ctrl, [], rows.SPUR_CYCLES, plant=plant)
        import numpy as np
        sp = spectrum.largest_spur(np.array(plant.rec["tc"][n_tc:]),
                                   np.array(plant.rec["tc_phi"][n_tc:]), f_min=rows.SPUR_F_MIN_HZ)
        spur = sp["dbc"]
    trim = [i for i, x in enumerate(tr["trim"]) if x]
    g_end = ctrl.read(mc.GAIN) / 128.0
    g_avg = sum(tr["gain"][-rows.GAIN_AVG_CYCLES:]) / rows.GAIN_AVG_CYCLES
    return dict(job=job, ideal=ideal, end_pct=(g_end / ideal - 1) * 100,
                avg_pct=(g_avg / ideal - 1) * 100,
                trim_us=(trim[0] * 4e-3) if trim else None, lock=tr["lock"][-1], spur=spur,
                cpu=time.process_time() - t0)


def rng(s):
    out = []
    for part in s:
        if "-" in part:
            a, b = part.split("-")
            out += list(range(int(a), int(b) + 1))
        else:
            out.append(int(part))
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--params", nargs="+", default=["tt"])
    ap.add_argument("--points", nargs="+", default=None, help="nint:frac, e.g. 12:1 15:255")
    ap.add_argument("--fracs", nargs="+", type=int, default=[1, 255, 4, 127, 128, 129, 96])
    ap.add_argument("--phases", nargs="+", default=["0-7"])
    ap.add_argument("--seeds", nargs="+", type=int, default=[1])
    ap.add_argument("--starts", nargs="+", type=float, default=[5, -5])
    ap.add_argument("--noise", type=int, default=1)
    ap.add_argument("--iup", type=float, default=0.0)
    ap.add_argument("--thr-ps", type=float, default=0.0)
    ap.add_argument("--cycles", type=int, default=5000,
                    help="reference cycles a run (0: the trim rows' rule, see one())")
    ap.add_argument("--during", type=int, default=0,
                    help="1: also the spur of the SPUR_CYCLES after the run (with trim_done "
                         "kept off by LMS_SET=DONE_RATIO=1000000000)")
    ap.add_argument("-j", type=int, default=2)
    a = ap.parse_args()
    # the integer part: 12 for fractions below 1/2 ... as the logic bench's 3.0/3.6/4.0 GHz
    nints = {1: 12, 4: 12, 255: 15, 127: 12, 128: 12, 129: 12, 96: 14}
    pts = ([tuple(int(x) for x in p.split(":")) for p in a.points] if a.points else
           [(nints.get(fr, 13), fr) for fr in a.fracs])
    jobs = [(nm, ni, fr, st, ph, sd, a.noise, a.iup, a.thr_ps, a.cycles, a.during)
            for nm in a.params for ni, fr in pts for st in a.starts for ph in rng(a.phases)
            for sd in a.seeds]
    t0 = time.time()
    worst = None
    nodone = []
    cpu = 0.0
    with mp.Pool(a.j) as pool:
        for r in pool.imap_unordered(one, jobs):
            nm, ni, fr, st, ph, sd = r["job"][:6]
            cpu += r["cpu"]
            print("%-7s %2d+%3d/256 start %+5.1f%% phase %d seed %d: end %+.3f %% avg %+.3f %% "
                  "trim_done %s us lock %d" % (nm, ni, fr, st, ph, sd, r["end_pct"], r["avg_pct"],
                                                "none" if r["trim_us"] is None else
                                                "%.2f" % r["trim_us"], r["lock"]) +
                  ("" if r["spur"] is None else " spur %.1f dBc" % r["spur"]), flush=True)
            key = abs(r["end_pct"] if a.cycles > 0 else r["avg_pct"])
            if worst is None or key > worst[0]:
                worst = (key, r)
            if r["trim_us"] is None:
                nodone.append(r["job"][:6])
    print("runs = %d, worst |gain error %s| = %.3f %% (%s), no trim_done in %d: %s" % (
        len(jobs), "at the end" if a.cycles > 0 else "(mean of the rows' last 1024 cycles)",
        worst[0], worst[1]["job"][:6], len(nodone), nodone))
    print("cpu_s = %.0f, wall_s = %.0f" % (cpu, time.time() - t0))


if __name__ == "__main__":
    main()
