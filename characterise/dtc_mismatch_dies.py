#!/usr/bin/env python3
"""The DTC part of bench mismatch alone, with the bench's own functions.

A development script, not a bench: benches/mismatch.py bias_measure (the bias dies' DC run),
dtc_measure (each die's DTC full scale, the dtc bench's deck with codes 0 and 255 at 4.0 GHz, the
bias cell and the DTC's input mirror DTC_DRAWN drawn) and bias_dtc_figures, on the netlist
(cells.spice) and header (header_wires.spice) of a signoff run folder of the corner: a bench
mismatch run's (its mm_cells.sp holds the bias dies) or a bench dtc run's (the bias dies are
written here by the bench's die_cells, the same draws). Prints the bench's figures.
    taskset -c CORE python3 characterise/dtc_mismatch_dies.py RUNDIR CORNER OUTDIR
"""
import sys, pathlib, json
ROOT = pathlib.Path(__file__).resolve().parents[1]; sys.path[:0] = [str(ROOT), str(ROOT / 'characterise')]
from benches import mismatch as mm, spice
import dtc_mirror as dm
run, corner, out = pathlib.Path(sys.argv[1]).resolve(), sys.argv[2], pathlib.Path(sys.argv[3]).resolve()
out.mkdir(parents=True, exist_ok=True)
k = dm.corners()[corner]
c = {"name": corner, "header": str(run / "header_wires.spice"), "netlist": str(run / "cells.spice"),
     "dir": out, "vdd": float(k["vdd"]), "vt_sigma": float(k["params"]["vt_sigma"])}
if not (run / "mm_cells.sp").exists():
    # a dtc bench's folder: the bias dies written here (the same draws, bias only)
    txt = pathlib.Path(c["netlist"]).read_text()
    parts = ["* bias dies (study)"] + [mm.die_cells(txt, s, c["vt_sigma"], tg, cells=("bias",))[0]
                                     for tg, s in mm.dies(mm.SEEDS)]
    (out / "mm_cells.sp").write_text("\n".join(parts))
    cells_path = out / "mm_cells.sp"
else:
    cells_path = run / "mm_cells.sp"
cur = mm.bias_measure(c, c["netlist"], cells_path, out)
fs = mm.dtc_measure(c, c["netlist"], out)
for k_, v_ in mm.bias_dtc_figures(cur, mm.bias_spread(cur), fs):
    print("%s = %.6g" % (k_, v_))
for t, v in fs.items():
    print("%s_dtc_full_scale_ps = %.3f" % (t, v * 1e12))
tag, v = mm.worst_full_scale(fs)
print("dtc_full_scale_ps = %.3f (seed %s); nominal %.3f" % (v * 1e12, tag, fs["nom"] * 1e12))
cpu = sum(spice.cpu_seconds(p.read_text(errors="replace")) for p in out.glob("mm_*.log"))
print("cpu_minutes = %.2f" % (cpu / 60))
