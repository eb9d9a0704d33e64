#!/usr/bin/env python3
"""Bench `flow`: the logic (rudi_ctrl) through the stock OpenROAD flow scripts to a routed design.

    signoff sim signoff/rudi.toml flow            (or: python3 benches/flow.py)

What it does, all in its own folder ($SIGNOFF_DIR, else build/flow when run alone; the flow's
work is its sub-folder orfs/, emptied first):
1. Runs the stock flow ($FLOW_HOME, platform asap7) on flow/config.mk and flow/rudi_ctrl.sdc:
   make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=<folder>/orfs RUDI_ROOT=<root>
   NUM_CORES=<the cores this process may use (os.sched_getaffinity), not the machine's>.
   Synthesis (Yosys, read_slang, top rudi_ctrl) at the slow corner, placement, clock trees, timing
   repair at the slow and fast corners (hold with a margin), global and detailed routing, and the
   flow's final extraction (OpenRCX) and report. Nothing of $FLOW_HOME is copied into the project.
2. Times the routed design (6_final.odb with the flow's 6_final.spef) once for each corner with
   only that corner's Liberty read (the flow's own SLOW_LIB_FILES and FAST_LIB_FILES), the
   committed SDC read again and the clocks propagated: OpenROAD writes sta_slow.rpt and
   sta_fast.rpt (report_units, report_worst_slack -max and -min, and the worst setup path of
   clk_fb's group).
3. Reads the reports and prints
     setup_slack_ns, hold_slack_ns   the worst of the two corners (each read alone)
     setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns
     fb_setup_slack_ns               the worst setup slack of clk_fb's path group (both corners)
     route_violations                the detailed router's report (reports/.../5_route_drc.rpt),
                                     checked against the count in its log
     core_area_um2, cell_area_um2    the core (the flow's final metrics, 6_report.json) and the
                                     cells as routed, before the fill (5_2_route.log)
     power_slow_uw, power_fast_uw    the flow's final report_power at each corner (6_finish.rpt),
                                     OpenSTA's default switching activity (no simulation vectors)
   and the flow's own worst slack (6_finish.rpt, both corners in one session) beside them: it must
   match the worse of the two corners within 1 ps (no generated clock here: they have one latency).
   Each flow step's wall and CPU seconds (the closing line of its log) are printed too, and their
   sums as flow_wall_minutes and flow_cpu_minutes (docs/notes/flow-run-time.md).
It exits non-zero when something cannot run or read: a missing tool, a failed flow step, a missing
report, a line that does not parse. Every figure comes from the routed layout of the logic (cells
placed and routed, wires extracted by the flow), none from a schematic.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "rudi_ctrl.sdc"
DESIGN = "rudi_ctrl"
PLATFORM = "asap7"
CORNERS = ("slow", "fast")
AGREE_PS = 1.0              # the flow's worst slack against the worse of the two corner sessions

NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class CannotRun(RuntimeError):
    pass


# ---------------------------------------------------------- report parsing (tests/test_flow.py)

def time_unit_ps(text):
    """report_units' time line ('time 1ps', ' time 1ns'): the reports' time unit in ps."""
    m = re.findall(r"^\s*time\s+1\s*(ps|ns|fs|us)\s*$", text, re.M)
    if len(m) != 1:
        raise CannotRun("no single time unit (report_units) in the timing report")
    return {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}[m[0]]


def worst_slack(text, kind):
    """The value of report_worst_slack -max or -min ('worst slack max -12.34'), in the report's
    unit. Exactly one such line; a missing, repeated or non-numeric one (INF: nothing timed)
    fails."""
    if kind not in ("max", "min"):
        raise ValueError(kind)
    lines = re.findall(r"^\s*worst slack %s\s+(\S+)\s*$" % kind, text, re.M)
    if len(lines) != 1:
        raise CannotRun("%d lines 'worst slack %s' in the report (want one)" % (len(lines), kind))
    if not re.fullmatch(NUM, lines[0]):
        raise CannotRun("worst slack %s is not a number: %r" % (kind, lines[0]))
    return float(lines[0])


def corner_slacks(text):
    """A corner session's report: setup and hold slack and clk_fb's worst setup slack, in ps."""
    unit = time_unit_ps(text)
    setup = worst_slack(text, "max") * unit
    hold = worst_slack(text, "min") * unit
    m = re.search(r"^Path Group: clk_fb\s*$.*?^\s*%s\s+slack \((?:MET|VIOLATED)\)\s*$" % NUM,
                  text, re.M | re.S)
    if not m:
        raise CannotRun("no clk_fb setup path with its slack in the report")
    return {"setup": setup, "hold": hold, "fb_setup": float(m.group(1)) * unit}


def worst_of(per_corner, key):
    """The worst (least) of one figure over the corners; every corner must be there."""
    missing = [c for c in CORNERS if c not in per_corner]
    if missing:
        raise CannotRun("no timing report for corner %s" % ", ".join(missing))
    return min(per_corner[c][key] for c in CORNERS)


def route_violations(drc_text, log_text):
    """Violations in the detailed router's report (one 'violation type:' line each), checked
    against the router's count after its last iteration in its log ('[INFO DRT-0199]   Number
    of violations = N.') and its end ('[INFO DRT-0198] Complete detail routing.')."""
    n_rpt = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log_text,
                        re.M)
    if not counts:
        raise CannotRun("the detailed router's log has no violation count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log_text, re.M):
        raise CannotRun("the detailed router's log does not end its routing")
    n_log = int(counts[-1])
    if n_rpt != n_log:
        raise CannotRun("the router's report lists %d violations, its log counts %d"
                        % (n_rpt, n_log))
    return n_rpt


def flow_power(text):
    """The flow's final report_power, each corner's 'Total' (W), after its 'Corner: NAME' line,
    in the report's own section ('... report_power' to the next '=====' line: the path reports
    have 'Corner:' lines too)."""
    sec = re.findall(r"^[^\n]* report_power[ \t]*\n-+[ \t]*\n(.*?)(?=^=+[ \t]*$|\Z)", text,
                     re.M | re.S)
    if len(sec) != 1:
        raise CannotRun("%d report_power sections in the flow's report (want one)" % len(sec))
    out = {}
    parts = re.split(r"^Corner:[ \t]*(\S+)[ \t]*$", sec[0], flags=re.M)
    for name, body in zip(parts[1::2], parts[2::2]):
        if name in out:
            raise CannotRun("corner %s twice in the power report" % name)
        m = re.search(r"^Total\s+%s\s+%s\s+%s\s+%s\s+100\.0%%\s*$" % (NUM, NUM, NUM, NUM),
                      body, re.M)
        if not m:
            raise CannotRun("no Total line in the power report of corner %s" % name)
        total = float(m.group(4))
        parts_sum = sum(float(m.group(k)) for k in (1, 2, 3))
        if total <= 0 or abs(parts_sum - total) > 0.02 * total:
            raise CannotRun("the power report's Total of corner %s does not add up" % name)
        out[name] = total
    for c in CORNERS:
        if c not in out:
            raise CannotRun("no power report for corner %s" % c)
    return out


def flow_worst_slack(text):
    """The flow's own final worst slack (6_finish.rpt, 'finish report_worst_slack'), ps."""
    return worst_slack(text, "max")


def flow_area(metrics, route_log):
    """Core area (um2) from the flow's final metrics (6_report.json) and the cells' area (um2)
    from the detailed router's closing report_design_area ('Design area 765 um^2 52%
    utilization.', 5_2_route.log: every cell as routed, before the fill cells); the two must
    give the printed utilization within one point."""
    try:
        core = float(metrics["finish__design__core__area"])
    except (KeyError, TypeError, ValueError) as e:
        raise CannotRun("the flow's final metrics lack the core area: %s" % e)
    m = re.findall(r"^Design area %s um\^2 %s%% utilization\.\s*$" % (NUM, NUM), route_log, re.M)
    if not m:
        raise CannotRun("the detailed router's log has no design area")
    cells, util = float(m[-1][0]), float(m[-1][1])
    if not 0 < cells <= core or abs(100 * cells / core - util) > 1.0:
        raise CannotRun("the areas do not agree: cells %g um2, core %g um2, utilization %g %%"
                        % (cells, core, util))
    return core, cells


def step_times(name, log_text):
    """One flow step's wall and CPU seconds from the closing line of its log ('Elapsed time:
    0:30.18[h:]min:sec. CPU time: user 28.01 sys 0.81 (95%). ...'; wall as [h:]m:s): (wall,
    user + sys). Exactly one such line."""
    m = re.findall(r"^Elapsed time: ((?:\d+:)?\d+:\d+(?:\.\d+)?)\[h:\]min:sec\. CPU time: user %s "
                   r"sys %s \(" % (NUM, NUM), log_text, re.M)
    if len(m) != 1:
        raise CannotRun("%d closing time lines in the log of step %s (want one)" % (len(m), name))
    wall_text, user, sys_ = m[0]
    wall = 0.0
    for part in wall_text.split(":"):
        wall = 60 * wall + float(part)
    return wall, float(user) + float(sys_)


def flow_times(logs):
    """Every step's (wall, CPU) in seconds, by the flow's log names (logs/.../*.log, in order)."""
    files = sorted(p for p in Path(logs).glob("*.log") if not p.name.endswith(".tmp.log"))
    if not files:
        raise CannotRun("the flow wrote no step log in %s" % logs)
    return [(p.stem,) + step_times(p.stem, p.read_text(errors="replace")) for p in files]


# ---------------------------------------------------------- running the flow

STA_TCL = """\
# One corner alone: its Liberty only, the routed design, the committed SDC, the flow's SPEF.
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_units
report_worst_slack -max
report_worst_slack -min
report_checks -path_delay max -path_group clk_fb -format full -digits 2
"""


def need(tool):
    if shutil.which(tool) is None:
        raise CannotRun("%s is not installed" % tool)


def threads():
    """OpenROAD's threads (the flow's NUM_CORES): the cores this process may run on
    (os.sched_getaffinity, so a run under taskset or a CI runner's cpuset gets its own count), not
    the machine's."""
    n = len(os.sched_getaffinity(0))
    if n < 1:
        raise CannotRun("no core in this process's affinity")
    return n


def make_cmd(flow_home, work, *targets):
    return ["make", "-C", str(flow_home), "DESIGN_CONFIG=%s" % CONFIG, "WORK_HOME=%s" % work,
            "RUDI_ROOT=%s" % ROOT, "NUM_CORES=%d" % threads()] + list(targets)


def flow_lists(flow_home, work):
    """The flow's own Liberty lists of each corner (make print-SLOW_LIB_FILES ...)."""
    names = ["%s_LIB_FILES" % c.upper() for c in CORNERS]
    p = subprocess.run(make_cmd(flow_home, work, *("print-%s" % n for n in names)) + ["-s"],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise CannotRun("the flow's variables cannot be read: %s" % p.stderr[-2000:])
    out = {}
    for c, n in zip(CORNERS, names):
        m = re.search(r"^%s: (.+)$" % n, p.stdout, re.M)
        files = m.group(1).split() if m else []
        if not files or not all(Path(f).exists() for f in files):
            raise CannotRun("the flow's %s is empty or names a missing file" % n)
        out[c] = files
    return out


def main():
    t0 = time.time()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise CannotRun("FLOW_HOME is not set to the OpenROAD flow scripts")
    for tool in ("make", "openroad", "yosys"):
        need(tool)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    sub = Path(PLATFORM) / DESIGN / "base"
    results, reports, logs = (work / k / sub for k in ("results", "reports", "logs"))

    # 1. the flow
    log = folder / "flow_make.log"
    with open(log, "w") as f:
        p = subprocess.run(make_cmd(flow_home, work), stdout=f, stderr=subprocess.STDOUT)
    if p.returncode != 0:
        tail = log.read_text(errors="replace")[-3000:]
        raise CannotRun("the flow failed (exit %d, see %s):\n%s" % (p.returncode, log, tail))
    print("flow: done in %.1f min" % ((time.time() - t0) / 60))
    steps = flow_times(logs)
    for name, wall, cpu in steps:
        print("step %-26s wall %7.1f s  cpu %7.1f s" % (name, wall, cpu))
    flow_wall = sum(w for _, w, _ in steps)
    flow_cpu = sum(c for _, _, c in steps)
    sys.stdout.flush()

    # 2. each corner alone
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for x in (odb, spef):
        if not x.exists():
            raise CannotRun("the flow wrote no %s" % x.name)
    libs = flow_lists(flow_home, work)
    per_corner = {}
    for c in CORNERS:
        tcl = folder / ("sta_%s.tcl" % c)
        rpt = folder / ("sta_%s.rpt" % c)
        tcl.write_text(STA_TCL.format(libs=" ".join(libs[c]), odb=odb, sdc=SDC, spef=spef))
        with open(rpt, "w") as f:
            p = subprocess.run(["openroad", "-threads", "1", "-no_init", "-no_splash", "-exit",
                                str(tcl)], stdout=f, stderr=subprocess.STDOUT, cwd=folder)
        text = rpt.read_text(errors="replace")
        if p.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
            raise CannotRun("the %s timing session failed (see %s)" % (c, rpt))
        per_corner[c] = corner_slacks(text)

    # 3. the flow's own reports
    finish = reports / "6_finish.rpt"
    drc = reports / "5_route_drc.rpt"
    drt_log = logs / "5_2_route.log"
    metrics = logs / "6_report.json"
    for x in (finish, drc, drt_log, metrics):
        if not x.exists():
            raise CannotRun("the flow wrote no %s" % x.name)
    finish_text = finish.read_text(errors="replace")
    viol = route_violations(drc.read_text(errors="replace"), drt_log.read_text(errors="replace"))
    power = flow_power(finish_text)
    try:
        core, cells = flow_area(json.loads(metrics.read_text()),
                                drt_log.read_text(errors="replace"))
    except json.JSONDecodeError as e:
        raise CannotRun("the flow's metrics are garbled: %s" % e)
    setup = worst_of(per_corner, "setup")
    hold = worst_of(per_corner, "hold")
    flow_ws = flow_worst_slack(finish_text)        # the platform's unit, ps (report_units above)
    if abs(flow_ws - setup) > AGREE_PS:
        raise CannotRun("the flow's worst slack %.2f ps and the corners' %.2f ps disagree"
                        % (flow_ws, setup))

    for c in CORNERS:
        print("corner %s: setup %.2f ps, hold %.2f ps, clk_fb setup %.2f ps"
              % (c, per_corner[c]["setup"], per_corner[c]["hold"], per_corner[c]["fb_setup"]))
    print("flow's own worst setup slack (both corners in one session): %.2f ps" % flow_ws)
    print("setup_slack_ns = %.4f" % (setup / 1000))
    print("hold_slack_ns = %.4f" % (hold / 1000))
    for c in CORNERS:
        print("setup_slack_%s_ns = %.4f" % (c, per_corner[c]["setup"] / 1000))
        print("hold_slack_%s_ns = %.4f" % (c, per_corner[c]["hold"] / 1000))
    print("fb_setup_slack_ns = %.4f" % (worst_of(per_corner, "fb_setup") / 1000))
    print("route_violations = %d" % viol)
    print("core_area_um2 = %.2f" % core)
    print("cell_area_um2 = %.2f" % cells)
    for c in CORNERS:
        print("power_%s_uw = %.2f" % (c, power[c] * 1e6))
    print("flow_wall_minutes = %.2f" % (flow_wall / 60))
    print("flow_cpu_minutes = %.2f" % (flow_cpu / 60))
    print("bench_minutes = %.2f" % ((time.time() - t0) / 60))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CannotRun, OSError) as e:
        print("error: %s" % e)
        sys.exit(1)
