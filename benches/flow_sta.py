#!/usr/bin/env python3
"""Check `flow_sta`: the logic (rudi_ctrl) synthesised by Yosys and timed by OpenSTA with the
committed SDC, at the slow corner, with no placement: a short stand-in for the flow bench's setup
check (benches/flow.py) on the constraints and the logic's depth.

    python3 benches/flow_sta.py [--out DIR]

What it does, all in its own folder (DIR, default build/flow_sta/, emptied first):
1. Reads the flow's own variables for flow/config.mk from the stock flow ($FLOW_HOME, platform
   asap7), as benches/flow.py does (make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk print-...):
   VERILOG_FILES (every rtl/rudi_*.sv but rtl/rudi_ctrl_cosim.sv and rtl/rudi_accum.sv),
   SLOW_LIB_FILES (the platform's WC_NLDM_LIB_FILES: SS, 0.63 V, 100 C), DONT_USE_CELLS, the tie
   cells, ABC's driver cell, load, clock period (ABC_CLOCK_PERIOD_IN_PS, from the SDC) and its
   script (ABC_AREA). The gzipped Liberty files are unzipped into DIR/lib/; the others are read
   where they lie under $FLOW_HOME. Nothing is copied into the project.
2. Synthesises with Yosys (synth.ys, log yosys.log): read_slang with the flow's arguments and top
   rudi_ctrl, synth -flatten, dfflibmap and abc onto the slow Liberty with the platform's
   dont_use cells (-dont_use on both), setundef -zero, hilomap with the platform's tie cells,
   check -assert -mapped, write_verilog -noattr netlist.v. Not done, unlike the flow's synthesis:
   the full-adder extraction and the platform's adder and Kogge-Stone maps, the latch and
   clock-gate maps (the logic has neither), the buffering of pass-through wires.
3. Times netlist.v with OpenSTA (`sta`, else `openroad`; sta.tcl, report sta.rpt): the slow
   Liberty files only, link_design rudi_ctrl, read_sdc flow/rudi_ctrl.sdc, ideal clocks (no clock
   tree, no set_propagated_clock), no wires (no placement, no parasitics); report_units,
   report_worst_slack -max and -min, the worst setup path of each path group (report_checks
   -path_delay max). A warning of OpenSTA's on anything but the Liberty files (a port of the SDC
   not found, a cell not linked) fails.
4. Prints sta_setup_slack_ps, sta_hold_slack_ps and a note line naming the source, and last
   `flow_sta: PASS ...` (exit 0) when the setup slack is >= 0, else
   `flow_sta: FAIL: setup slack X ps below 0` (exit 1).

The hold slack is printed, not judged: with ideal clocks there is no clock skew, and at the slow
corner every data path is at its slowest, so the figure is no bound on the routed design's hold
(the flow times hold at the fast corner with its clock trees, and repairs it). The setup figure
is meaningful as a check of the constraints and the logic's depth (the fb low time of the SDC
bounds the fb domain's falling-to-rising register hops); it is not the routed figure of bench
flow, which has wires, clock trees and repaired paths.

It fails (an `error:` line, exit 1) when something cannot run or read: a missing tool, FLOW_HOME,
Liberty file or SDC, a failed Yosys or OpenSTA step, a report line that does not parse, no slack.
"""
import argparse
import gzip
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "rudi_ctrl.sdc"
DESIGN = "rudi_ctrl"
AGREE_PS = 0.01     # report_worst_slack -max against the worst path's slack (2 digits printed,
                    # in the report's unit)

NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
FLOW_VARS = ("VERILOG_FILES", "SLOW_LIB_FILES", "DONT_USE_CELLS", "TIEHI_CELL_AND_PORT",
             "TIELO_CELL_AND_PORT", "ABC_DRIVER_CELL", "ABC_LOAD_IN_FF",
             "ABC_CLOCK_PERIOD_IN_PS", "ABC_AREA", "SCRIPTS_DIR")


class CannotRun(RuntimeError):
    pass


# ---------------------------------------------------------- report parsing (tests/test_flow_sta.py)

def sta_slacks(text):
    """OpenSTA's report (report_units, report_worst_slack -max and -min, report_checks -path_delay
    max): {"setup": ps, "hold": ps, "unit_ps": the report's time unit in ps}. Exactly one time
    unit line, one 'worst slack max' and one 'worst slack min' line with a number (INF: nothing
    timed, fails), in either order, and the setup paths (the worst of each path group), the
    least of whose slacks must agree with 'worst slack max'."""
    units = re.findall(r"^\s*time\s+1\s*(fs|ps|ns|us)\s*$", text, re.M)
    if len(units) != 1:
        raise CannotRun("no single time unit (report_units) in the timing report")
    unit = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}[units[0]]
    out = {}
    for kind, key in (("max", "setup"), ("min", "hold")):
        lines = re.findall(r"^\s*worst slack %s\s+(\S+)\s*$" % kind, text, re.M)
        if len(lines) != 1:
            raise CannotRun("%d lines 'worst slack %s' in the report (want one)"
                            % (len(lines), kind))
        if not re.fullmatch(NUM, lines[0]):
            raise CannotRun("worst slack %s is not a number: %r" % (kind, lines[0]))
        out[key] = float(lines[0]) * unit
    out["unit_ps"] = unit
    paths = re.findall(r"^\s*%s\s+slack \((?:MET|VIOLATED)\)\s*$" % NUM, text, re.M)
    if not paths:
        raise CannotRun("no setup path with its slack in the report")
    worst = min(float(x) for x in paths)
    if abs(worst - out["setup"] / unit) > AGREE_PS:
        raise CannotRun("the worst path's slack %g and the worst slack %g disagree"
                        % (worst, out["setup"] / unit))
    return out


# ---------------------------------------------------------- running the tools

YOSYS = """\
# rudi_ctrl onto the slow Liberty (benches/flow_sta.py); the cells read first as black boxes (their
# pins' directions), as the flow's synth_stdcells.tcl does
read_liberty -overwrite -setattr liberty_cell -lib {libs_plain}
read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top {top} {rtl}
setattr -unset init
hierarchy -check -top {top}
synth -flatten -top {top}
opt -purge
dfflibmap {libs} {dont_use}
opt
setundef -zero
abc -script {abc_script} {libs} {dont_use} -constr {constr} -D {period}
splitnets
opt_clean -purge
hilomap -singleton -hicell {tiehi} -locell {tielo}
check -assert -mapped
stat {libs}
write_verilog -noattr {netlist}
"""

STA = """\
# netlist.v at the slow corner, ideal clocks, no wires (benches/flow_sta.py)
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
report_units
report_worst_slack -max
report_worst_slack -min
report_checks -path_delay max -format full -digits 2
"""


def flow_vars(flow_home, out):
    """The flow's own values for flow/config.mk (make print-NAME), each a non-empty string."""
    cmd = ["make", "-C", str(flow_home), "DESIGN_CONFIG=%s" % CONFIG,
           "WORK_HOME=%s" % (out / "orfs"), "RUDI_ROOT=%s" % ROOT, "NUM_CORES=1", "-s"]
    p = subprocess.run(cmd + ["print-%s" % n for n in FLOW_VARS], capture_output=True, text=True)
    if p.returncode != 0:
        raise CannotRun("the flow's variables cannot be read: %s" % p.stderr[-2000:])
    vals = {}
    for n in FLOW_VARS:
        m = re.search(r"^%s: (.*)$" % n, p.stdout, re.M)
        if not m or not m.group(1).strip():
            raise CannotRun("the flow's %s is empty" % n)
        vals[n] = m.group(1).strip()
    return vals


def unzipped(files, folder):
    """Each Liberty file, a gzipped one unzipped into folder; a missing one fails."""
    folder.mkdir()
    out = []
    for f in map(Path, files):
        if not f.is_file():
            raise CannotRun("Liberty file %s is missing" % f)
        if f.suffix == ".gz":
            dest = folder / f.stem
            with gzip.open(f, "rb") as src, open(dest, "wb") as dst:
                shutil.copyfileobj(src, dst)
            out.append(dest)
        else:
            out.append(f)
    return out


def run(cmd, log, what):
    with open(log, "w") as f:
        p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=log.parent)
    text = log.read_text(errors="replace")
    if p.returncode != 0 or re.search(r"^(\[?ERROR|Error)", text, re.M):
        raise CannotRun("%s failed (exit %d, see %s):\n%s"
                        % (what, p.returncode, log, text[-2000:]))
    return text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "flow_sta")
    out = ap.parse_args(argv).out.resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise CannotRun("FLOW_HOME is not set to the OpenROAD flow scripts")
    for tool in ("make", "yosys"):
        if shutil.which(tool) is None:
            raise CannotRun("%s is not installed" % tool)
    sta = shutil.which("sta") or shutil.which("openroad")
    if sta is None:
        raise CannotRun("neither sta nor openroad is installed")
    if not SDC.is_file():
        raise CannotRun("the SDC %s is missing" % SDC)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    v = flow_vars(flow_home, out)
    rtl = v["VERILOG_FILES"].split()
    for f in rtl:
        if not Path(f).is_file():
            raise CannotRun("RTL file %s is missing" % f)
    libs = unzipped(v["SLOW_LIB_FILES"].split(), out / "lib")
    abc_script = Path(v["SCRIPTS_DIR"]) / ("abc_area.script" if v["ABC_AREA"] == "1"
                                           else "abc_speed.script")
    if not abc_script.is_file():
        raise CannotRun("the flow's ABC script %s is missing" % abc_script)
    constr = out / "abc.constr"
    constr.write_text("set_driving_cell %s\nset_load %s\n"
                      % (v["ABC_DRIVER_CELL"], v["ABC_LOAD_IN_FF"]))
    netlist = out / "netlist.v"

    ys = out / "synth.ys"
    ys.write_text(YOSYS.format(
        top=DESIGN, rtl=" ".join(rtl), libs_plain=" ".join(map(str, libs)),
        libs=" ".join("-liberty %s" % f for f in libs),
        dont_use=" ".join("-dont_use %s" % c for c in v["DONT_USE_CELLS"].split()),
        abc_script=abc_script, constr=constr, period=v["ABC_CLOCK_PERIOD_IN_PS"],
        tiehi=v["TIEHI_CELL_AND_PORT"], tielo=v["TIELO_CELL_AND_PORT"], netlist=netlist))
    run(["yosys", "-q", "-l", str(out / "yosys.log"), "-s", str(ys)], out / "yosys.out",
        "Yosys")
    if not netlist.is_file():
        raise CannotRun("Yosys wrote no netlist")

    tcl = out / "sta.tcl"
    tcl.write_text(STA.format(libs=" ".join(map(str, libs)), netlist=netlist, top=DESIGN,
                              sdc=SDC))
    text = run([sta, "-threads", "1", "-no_init", "-no_splash", "-exit", str(tcl)],
               out / "sta.rpt", "OpenSTA")
    # Only the Liberty files may warn (their own slips); a warning on the SDC or the netlist (a
    # port not found, a cell not linked) would leave a constraint or a path out.
    names = tuple(str(f) for f in libs)
    other = [ln for ln in text.splitlines() if ln.startswith("Warning") and
             not any(n in ln for n in names)]
    if other:
        raise CannotRun("OpenSTA warns outside the Liberty files (see %s):\n%s"
                        % (out / "sta.rpt", "\n".join(other[:10])))
    s = sta_slacks(text)
    if s["unit_ps"] != 1.0:
        raise CannotRun("the report's time unit is not ps (report_units): the SDC is written in ps")

    print("sta_setup_slack_ps = %.2f" % s["setup"])
    print("sta_hold_slack_ps = %.2f" % s["hold"])
    print("note = synthesised netlist (Yosys), ideal clocks, slow Liberty only, no placement or "
          "wires: a check of the constraints and the logic's depth, not the routed figure of "
          "bench flow; hold printed, not judged")
    if s["setup"] >= 0:
        print("flow_sta: PASS: setup slack %.2f ps >= 0" % s["setup"])
        return 0
    print("flow_sta: FAIL: setup slack %.2f ps below 0" % s["setup"])
    return 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CannotRun, OSError) as e:
        print("error: %s" % e)
        sys.exit(1)
