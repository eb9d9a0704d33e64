"""cocotb bench: rudi_ctrl (RTL, Icarus) closed around the loop model's Plant.

Run by benches/logic.py through cocotb_tools.runner (not a pytest module, hence its name: cocotb
imports it inside the simulator), as one or more simulator processes on one build, each taking
runs from one shared list until none is left. The top is tests/cocotb/rudi_ctrl_bench.sv:
rudi_ctrl with its inputs driven from one command word and its outputs packed into one word,
so that each edge costs one write, one wait and one read.

For each run (tests/cocotb/cases.py, Run) it resets the logic and drives the run's schedule
(cases.schedule): edge by edge the Plant gives the edge, the top drives early and the clock
(a due register write is on the port before the reference edge that takes it), and the outputs
go back to the Plant. The Python mirror (model/ctrl.py) takes the same requests beside it
(cases.Lockstep) and its outputs are compared with the RTL's after every edge, the reset and
every register read; at the first difference the run stops (a miss). Simulated time is not the Plant's: each edge takes 3 ps of simulation (the
logic has no delays), the Plant keeps its own time.

Environment:
  RUDI_RUNLIST   JSON file: a list of {"key", "case", "params", "params_file", "offset",
                 "seed"}, in the order the runs are to be taken
  RUDI_CLAIMS    a folder: a run is taken by the process that first creates KEY.claim there
  RUDI_RESULTS   the results file of this process: one JSON object a line, a run each, written
                 when the run ends
  RUDI_RUN_ON    1: a run where the RTL and the mirror differ goes on to its end (the RTL alone
                 driving the Plant) and is judged; otherwise it stops at the first difference
                 (it is a miss either way)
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

KIND_CODE = {"ref": 0, "ref_fall": 1, "fb": 2, "fb_fall": 3}


# The simulator's handles are used raw (cocotb's own .value read and write take several times
# longer, and a plain write waits for a ReadWrite phase: one more callback an edge): cmd is
# written at once (no delay, as cocotb's Immediate does), outs read as its binary text, whose
# int() raises on an unknown bit. RtlLogic.check() compares them with cocotb's own access once.
NO_DELAY = 3


class RtlLogic:
    """The RTL as the logic of a schedule (cases.schedule): one command word a request."""

    def __init__(self, dut):
        self.dut = dut
        self.toggle = 0
        self.put = dut.cmd._handle.set_signal_val_int
        self.get = dut.outs._handle.get_signal_val_binstr
        self.wait = Timer(3, unit="ps")

    def check(self):
        """The raw read and write agree with cocotb's own (after a reset)."""
        if int(self.get(), 2) != self.dut.outs.value.to_unsigned():
            raise RuntimeError("the raw read of outs differs from cocotb's")
        if self.dut.cmd.value.to_unsigned() != self.last_cmd:
            raise RuntimeError("the raw write of cmd differs from cocotb's read of it")

    async def answer(self, req):
        if req[0] == "edge":
            _, kind, early, wr = req
            cmd = 2 | KIND_CODE[kind] << 2 | (1 if early else 0) << 4
            if wr is not None:
                a, d = wr
                cmd |= 1 << 5 | (a & 15) << 6 | (d & 0xFFFF) << 10
            else:
                cmd |= mc.GAIN << 6
            await self._send(cmd)
            return int(self.get(), 2)           # raises on an unknown bit
        if req[0] == "read":
            await self._send((req[1] & 15) << 6)
            return (int(self.get(), 2) >> (cc.OUT_BITS - 16)) & 0xFFFF
        if req[0] == "reset":
            await self.reset()
            self.check()
            return int(self.get(), 2)
        raise ValueError("unknown request %r" % (req,))

    async def _send(self, cmd):
        self.toggle ^= 1
        self.last_cmd = cmd | self.toggle
        self.put(NO_DELAY, self.last_cmd)
        await self.wait

    async def reset(self):
        # the clocks to the levels the mirror starts from (reference low, fb high), then rst_n
        # pulsed low
        await self._send(2 | KIND_CODE["ref_fall"] << 2 | mc.GAIN << 6)
        await self._send(2 | KIND_CODE["fb"] << 2 | mc.GAIN << 6)
        self.dut.rst_n.value = 0
        await Timer(100, unit="ps")
        self.dut.rst_n.value = 1
        await Timer(10, unit="ps")


async def run_one(dut, run, params, run_on=False):
    """One run, RTL and mirror in lockstep: (record, extra, lockstep); record and extra are None
    when the run stopped at the first edge where the two differ (run_on: it goes on to its end,
    the RTL alone driving the Plant, so that its criterion can be read too)."""
    gen = cc.schedule(run, params)
    rtl = RtlLogic(dut)
    lock = cc.Lockstep()
    req = next(gen)
    while True:
        got = await rtl.answer(req)
        lock.check(req, got)
        if lock.first_diff is not None and not run_on:
            gen.close()
            return None, None, lock
        try:
            req = gen.send(got)
        except StopIteration as e:
            rec, extra = e.value
            return rec, extra, lock


def claim(folder, key):
    try:
        fd = os.open(str(Path(folder) / ("%s.claim" % key)), os.O_CREAT | os.O_EXCL | os.O_WRONLY)
    except FileExistsError:
        return False
    os.close(fd)
    return True


@cocotb.test()
async def all_runs(dut):
    """Every run of the list that this process claims, in the list's order."""
    runlist = json.loads(Path(os.environ["RUDI_RUNLIST"]).read_text())
    claims = os.environ["RUDI_CLAIMS"]
    out_path = Path(os.environ["RUDI_RESULTS"])
    dut.rst_n.value = 1
    dut.cmd.value = 0
    await Timer(10, unit="ps")
    run_on = os.environ.get("RUDI_RUN_ON") == "1"
    loaded = {}
    with out_path.open("a") as fout:
        for item in runlist:
            if not claim(claims, item["key"]):
                continue
            t0 = time.process_time()
            res = {"key": item["key"]}
            try:
                pf = item["params_file"]
                if pf not in loaded:
                    params = cc.load_params(pf)
                    loaded[pf] = (params, {c.name: c for c in cc.build_cases(params)})
                params, cases = loaded[pf]
                run = cc.Run(cases[item["case"]], item["params"], int(item["offset"]),
                             int(item["seed"]))
                if run.key != item["key"]:
                    raise ValueError("run %s is not %s" % (run.key, item["key"]))
                rec, extra, lock = await run_one(dut, run, params, run_on)
                if rec is None:
                    d = lock.first_diff
                    res.update(passed=False, summary=None, diff=d, text="stopped at reference "
                               "edge %s of %d: the RTL and the mirror differ" % (
                                   d["ref_edge"], run.cost))
                else:
                    extra["cal_longest_cycles"] = lock.mirror.cal_longest
                    ok, text, summ = cc.judge_run(run, rec, params, extra)
                    res.update(passed=ok, text=text, summary=summ, diff=lock.first_diff)
            except Exception as e:             # a run that cannot run is a missed run
                res.update(passed=False, text="could not run: %s: %s" % (type(e).__name__, e),
                           summary=None, diff=None, error=True)
            res["cpu_s"] = round(time.process_time() - t0, 3)
            fout.write(json.dumps(res) + "\n")
            fout.flush()
            dut._log.info("%s %s: %s", res["key"], "PASS" if res["passed"] else "MISS",
                          res["text"])
