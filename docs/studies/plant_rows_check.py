"""The model bench's trim and cold-start rows at tt (model/rows.py trim_rows, cold_start_rows on
model/params/tt.json), made with one copy of model/loop.py, printed as benches/model.py prints
them and in full (repr, every bit):

  python3 docs/studies/plant_rows_check.py LOOP_PY > OUT.txt

LOOP_PY is put in place of model.loop before the rows are made; two copies give the same rows
when the two outputs are the same but their cpu line."""
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "docs" / "studies"))
from loop_copy import use_loop  # noqa: E402

use_loop(sys.argv[1])

from model import rows  # noqa: E402

p = json.loads((ROOT / "model" / "params" / "tt.json").read_text())
cpu0 = time.process_time()
r = rows.cold_start_rows(p)
print("note: cold start by target (us): %s" % ", ".join(
    "%.4f GHz %+.0f %% %.3f (band %d)" % (f / 1e9, e * 100, v["us"], v["band"])
    for (f, e), v in r["each"].items()))
print("cold_start_us = %.4f" % r["cold_start_us"])
print("full cold start: %r" % (r,))
cpu1 = time.process_time()
r = rows.trim_rows(p)
for line in rows.trim_notes(r, p["fref_hz"]):
    print(line)
print("errors: %r; not_done: %r" % (r["errors"], r["not_done"]))
print("trim_not_done_cases = %d" % len(r["not_done"]))
if r["screen"]:
    print("screen_spur_dbc = %.3f" % rows.screen_rank(r["screen"], rows.by_spur)[0]["spur_dbc"])
print("spur_dbc = %.3f" % r["spur_dbc"])
print("gain_error_pct = %.4f" % r["gain_error_pct"])
print("gain_error_endpoint_pct = %.4f" % r["gain_error_endpoint_pct"])
print("full trim: %r" % ({k: v for k, v in r.items() if k != "cpu_s"},))
print("cpu: cold start %.1f s, trim %.1f s" % (cpu1 - cpu0, time.process_time() - cpu1))
