"""cocotb bench: rudi_ctrl (RTL, Icarus) closed around the loop model's Plant.

Run by benches/logic.py through cocotb_tools.runner (not a pytest module, hence its name: cocotb imports it
inside the simulator). For each case of tests/cocotb/cases.py it resets the logic, makes the
case's Plant, and then, edge by edge: takes plant.next_event(), drives early and the clock edge
(a due register write is on the port before the reference edge that takes it), lets the logic
settle, reads its outputs and hands them to plant.apply(). Simulated time is not the plant's:
each edge takes a fixed 2 ps of simulation (the logic has no delays), the plant keeps its own
time. The records, criteria and summaries go to the JSON file named by RUDI_RESULTS.
"""
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import cocotb  # noqa: E402
from cocotb.triggers import Timer  # noqa: E402

from model import ctrl as mc  # noqa: E402
from tests.cocotb import cases as cc  # noqa: E402

OUTS = ("band", "n", "code", "icp", "dtc_en", "cp_en", "hold", "bias_en", "lock", "lol",
        "search_fail", "trim_done")


def read_outputs(dut):
    out = {}
    for k in OUTS:
        out[k] = int(getattr(dut, k).value)       # raises on an unknown bit
    out["rdata"] = int(dut.rdata.value)
    return out


async def read_reg(dut, addr):
    dut.addr.value = addr
    await Timer(1, unit="ps")
    v = int(dut.rdata.value)
    dut.addr.value = mc.GAIN
    await Timer(1, unit="ps")
    return v


async def reset(dut):
    dut.wr_en.value = 0
    dut.addr.value = mc.GAIN
    dut.wdata.value = 0
    dut.early.value = 0
    dut.clk_ref.value = 0
    dut.clk_fb.value = 1          # fb idles high (the mirror starts so too)
    dut.rst_n.value = 1
    await Timer(10, unit="ps")
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    dut.rst_n.value = 1
    await Timer(10, unit="ps")


async def run_case(dut, case, params):
    await reset(dut)
    plant, tref = cc.make_plant(case, params)
    rec = cc.Record(tref)
    writes = list(case.writes)
    out = read_outputs(dut)
    plant.apply({k: out[k] for k in cc.CONTROL_KEYS})
    v_start = None
    reads = {}
    k = 0
    level = {"ref": 1, "ref_fall": 0, "fb": 1, "fb_fall": 0}
    clk = {"ref": dut.clk_ref, "ref_fall": dut.clk_ref, "fb": dut.clk_fb, "fb_fall": dut.clk_fb}
    wrote = False
    while k < case.cycles:
        ev = plant.next_event()
        dut.early.value = 1 if ev.early else 0
        if ev.kind == "ref":
            if case.jump and k == case.jump[0]:
                cc.shift_reference(plant, case.jump[1])
            if writes and writes[0][0] <= k:
                _, a, d = writes.pop(0)
                dut.wr_en.value = 1
                dut.addr.value = a
                dut.wdata.value = d
                wrote = True
        await Timer(1, unit="ps")
        clk[ev.kind].value = level[ev.kind]       # no edge if the clock has that level
        await Timer(1, unit="ps")
        if wrote:
            dut.wr_en.value = 0
            dut.addr.value = mc.GAIN
            wrote = False
            await Timer(1, unit="ps")
        out = read_outputs(dut)
        plant.apply({kk: out[kk] for kk in cc.CONTROL_KEYS})
        if ev.kind == "ref":
            rec.ref_edge(ev.t, out)
            if k == 10:
                v_start = plant.state()["vctrl"]
            if k in case.reads:
                reads[k] = [await read_reg(dut, a) for a in range(16)]
            k += 1
        elif ev.kind == "fb":
            rec.fb_edge(ev.t, out)
    extra = {"status_end": await read_reg(dut, mc.STATUS),
             "rate_end": await read_reg(dut, mc.RATE),
             "lms_end": await read_reg(dut, mc.LMS), "win_end": await read_reg(dut, mc.WIN),
             "vctrl_moved": None if v_start is None else abs(plant.state()["vctrl"] - v_start),
             "reads": reads}
    return rec, extra


@cocotb.test()
async def all_cases(dut):
    """Every case in turn (RUDI_CASES = comma-separated names selects some)."""
    params_file = os.environ.get("RUDI_PARAMS") or str(cc.params_path())
    params = cc.load_params(params_file)
    only = [x for x in os.environ.get("RUDI_CASES", "").split(",") if x]
    results = []
    for case in cc.build_cases(params):
        if only and case.name not in only:
            continue
        t0 = time.process_time()
        try:
            rec, extra = await run_case(dut, case, params)
            ok, text = cc.judge(case, rec, params, extra)
            summ = rec.summary()
        except Exception as e:              # a case that cannot run is a failed case
            ok, text, summ = False, "could not run: %s: %s" % (type(e).__name__, e), None
        results.append({"name": case.name, "about": case.about, "passed": bool(ok),
                        "text": text, "summary": summ,
                        "cpu_s": round(time.process_time() - t0, 2)})
        dut._log.info("%s %s: %s", case.name, "PASS" if ok else "MISS", text)
    path = os.environ.get("RUDI_RESULTS")
    if path:
        Path(path).write_text(json.dumps({"params": params_file, "cases": results}, indent=1))
