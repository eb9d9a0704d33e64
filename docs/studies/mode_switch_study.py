#!/usr/bin/env python3
"""Study of a switch of mode (fractional -> integer -> fractional) on the logic's Python mirror
(model/ctrl.py) closed around the loop model's Plant (model/loop.py) through model/rows.py
run_closed. Every figure is from the model. Not a bench and no row rests on it: docs/sequence.md
(section 'Changing mode') cites its runs.

Each run, on model/params/CORNER.json, noise on at the given seed:
1. a cold start to 14 + 96/256 (RATE, GAIN = one VCO period in the file's mean LSB, CTRL = run |
   frac | lms_en), run until trim_done (at most COLD_CYCLES reference cycles) and then
   SETTLE_CYCLES more; the trimmed GAIN word is read there;
2. the switch to integer 14 by the writes of docs/sequence.md: CTRL = run | lms_en (with the path
   `direct`: | direct | band_ovr | band << 8, the band the loop is in), then RATE = 14 << 8;
3. after SWITCH_CYCLES, back to 14 + 96/256: CTRL = run | frac | lms_en (direct: as above, with
   the band the loop is in), RATE = 14 << 8 | 96, GAIN = the word read in 1.
For each switch: the time from the CTRL write to the loop's frequency within 100 ppm of the new
N fref for good (model/rows.py settle_time, 50-cycle windows, 1000 cycles after it) and to the
first rise of lock after it falls, the band at the end, and lol and err at the end.

    python3 docs/studies/mode_switch_study.py [--params tt ss_hot ff_cold] [--seed 1]
"""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import ctrl as mc, rows  # noqa: E402

NINT, FRAC = 14, 96
COLD_CYCLES = 6000          # 24 us: the cold start's trim ends by some 18 us
SETTLE_CYCLES = 250         # after trim_done, before the first switch
SWITCH_CYCLES = 3000        # 12 us after each switch's CTRL write


def lock_after(tr, t_write):
    """The time from t_write to the first rise of lock after it has fallen (None: never)."""
    fell = False
    for t, lk in zip(tr["t"], tr["lock"]):
        if not lk:
            fell = True
        elif fell:
            return t - t_write
    return None


def switch(params, ctrl, plant, writes, f_target):
    t_write = plant.t
    plant, tr = rows.run_closed(params, ctrl, writes, SWITCH_CYCLES, plant=plant)
    try:
        settle = rows.settle_time(tr, f_target, t_write)
    except rows.RowError:
        settle = None
    return plant, {"settle_us": None if settle is None else settle * 1e6,
                   "lock_us": None if lock_after(tr, t_write) is None
                   else lock_after(tr, t_write) * 1e6,
                   "band": tr["band"][-1], "lol": ctrl.outputs()["lol"],
                   "err": (ctrl.read(mc.STATUS) >> 12) & 1}


def one(name, path, seed):
    params = json.loads((ROOT / "model" / "params" / ("%s.json" % name)).read_text())
    fref = float(params["fref_hz"])
    f_frac = (NINT + FRAC / 256) * fref
    f_int = NINT * fref
    g = 1.0 / (f_frac * float(params["dtc"]["lsb_s"]))
    ctrl = mc.RudiCtrl()
    ctrl.reset()
    writes = [(0, mc.RATE, mc.rate_word(NINT, FRAC)), (1, mc.GAIN, mc.gain_word(g)),
              (2, mc.CTRL, mc.ctrl_word(run=1, frac=1, lms_en=1))]
    plant, tr = rows.run_closed(params, ctrl, writes, COLD_CYCLES, noise_on=True, seed=seed,
                                stop=lambda tr: bool(tr["trim"][-1]))
    if not tr["trim"][-1]:
        raise SystemExit("%s: no trim_done within %d cycles" % (name, COLD_CYCLES))
    plant, tr = rows.run_closed(params, ctrl, [], SETTLE_CYCLES, plant=plant)
    gain = ctrl.read(mc.GAIN)
    band = ctrl.outputs()["band"]
    d = path == "direct"
    to_int = [(0, mc.CTRL, mc.ctrl_word(run=1, frac=0, lms_en=1, direct=d, band_ovr=d,
                                        band=band if d else 0)),
              (1, mc.RATE, mc.rate_word(NINT, 0))]
    plant, a = switch(params, ctrl, plant, to_int, f_int)
    band2 = ctrl.outputs()["band"]
    to_frac = [(0, mc.CTRL, mc.ctrl_word(run=1, frac=1, lms_en=1, direct=d, band_ovr=d,
                                         band=band2 if d else 0)),
               (1, mc.RATE, mc.rate_word(NINT, FRAC)), (2, mc.GAIN, gain)]
    plant, b = switch(params, ctrl, plant, to_frac, f_frac)
    return {"band_start": band, "gain_word": gain, "to_integer": a, "to_fractional": b}


def _f(x):
    return "none" if x is None else "%.2f" % x


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", nargs="+", default=["tt", "ss_hot", "ff_cold"])
    ap.add_argument("--seed", type=int, default=1)
    args = ap.parse_args(argv)
    print("| corner | path | to integer | to fractional |")
    print("|---|---|---|---|")
    for name in args.params:
        for path in ("search", "direct"):
            r = one(name, path, args.seed)
            a, b = r["to_integer"], r["to_fractional"]
            print("| %s | %s | %s / %s us (band %d, lol %d, err %d) | %s / %s us (band %d, lol %d, "
                  "err %d) |" % (name, "cold start (search)" if path == "search"
                                 else "direct, band_ovr", _f(a["settle_us"]), _f(a["lock_us"]),
                                 a["band"], a["lol"], a["err"], _f(b["settle_us"]),
                                 _f(b["lock_us"]), b["band"], b["lol"], b["err"]))
            sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
