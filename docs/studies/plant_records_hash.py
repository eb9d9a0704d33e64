"""Hash the records of the logic bench's mirror runs made with one copy of model/loop.py.

  python3 docs/studies/plant_records_hash.py LOOP_PY [OUT.json]
  python3 docs/studies/plant_records_hash.py --compare A.json B.json


LOOP_PY is put in place of model.loop before the runs. For each run (cold_start_3p0,
cold_start_4p0, rate_change, ref_out_of_range_low, lol_phase_jump, integer_mode, open_loop at
model/params/{tt,ss_hot,ff_cold}.json, seed 2 write offset 1 and seed 1 offset 0) it hashes every
request the schedule sent to the logic (edge kind, early value, write), the record's reference and
fb edge times (repr, so every bit), its snapshots and summary and the run's extra; OUT.json gets
the hashes and the edge times, for an edge-by-edge comparison of two copies (--compare: the
runs whose hashes differ and the largest difference of an edge time between the two).
The old copy of model/loop.py for a comparison: git show COMMIT:model/loop.py > OLD_LOOP.py (any
folder outside the checkout)."""
import hashlib
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if sys.argv[1] == "--compare":
    a, b = (json.loads(Path(x).read_text()) for x in sys.argv[2:4])
    if a.keys() != b.keys():
        sys.exit("different runs: %s" % sorted(set(a) ^ set(b)))
    worst, differ = 0.0, []
    for k in a:
        if a[k]["hash"] != b[k]["hash"]:
            differ.append(k)
        for e in ("t_ref", "t_fb"):
            if len(a[k][e]) != len(b[k][e]):
                sys.exit("%s: %d and %d %s edges" % (k, len(a[k][e]), len(b[k][e]), e))
            worst = max([worst] + [abs(x - y) for x, y in zip(a[k][e], b[k][e])])
    n = sum(len(a[k]["t_ref"]) + len(a[k]["t_fb"]) for k in a)
    print("%d runs, %d edges: %d hashes differ %s; largest edge difference %.3g s" % (
        len(a), n, len(differ), differ, worst))
    sys.exit(1 if differ else 0)
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "docs" / "studies"))
from loop_copy import use_loop  # noqa: E402

use_loop(sys.argv[1])

from tests.cocotb import cases as cc  # noqa: E402

CASES = ("cold_start_3p0", "cold_start_4p0", "rate_change", "ref_out_of_range_low",
         "lol_phase_jump", "integer_mode", "open_loop")
out = {}
cpu0 = time.process_time()
for pname in ("tt", "ss_hot", "ff_cold"):
    params = cc.load_params(ROOT / "model" / "params" / ("%s.json" % pname))
    byname = {c.name: c for c in cc.build_cases(params)}
    for name in CASES:
        for seed, off in ((2, 1), (1, 0)):
            h = hashlib.sha256()
            logic = cc.MirrorLogic()

            def answer(req, logic=logic, h=h):
                h.update(repr(req).encode())
                return logic.answer(req)
            rec, extra = cc.drive(cc.schedule(cc.Run(byname[name], pname, off, seed), params),
                                  answer)
            for x in (rec.t_ref, rec.t_fb, rec.snap, rec.summary(), extra):
                h.update(repr(x).encode())
            key = cc.run_key(name, pname, off, seed)
            out[key] = {"hash": h.hexdigest(), "t_ref": rec.t_ref, "t_fb": rec.t_fb}
            print(key, h.hexdigest()[:16], len(rec.t_ref), len(rec.t_fb), flush=True)
print("cpu %.1f s" % (time.process_time() - cpu0))
if len(sys.argv) > 2:
    Path(sys.argv[2]).write_text(json.dumps(out))
