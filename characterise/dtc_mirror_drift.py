#!/usr/bin/env python3
"""The DTC input mirror's ramp current over 128 ramps from a dc operating point in reset.

A development script, not a bench. For each mirror DFINSxDGATES:OFINSxOGATES (characterise/
dtc_mirror.py; a trailing "+s" adds the steering device mdm, nmos_rvt 10 fins from vdd to m, its
gate the complement of mic's) at one corner: the mirror with rf and cf (250 kOhm x rscale, 2 pF x
cscale) fed by the bias cell, mic (10 fins) to t held at 0.82 vdd, mic's gate a pulse (1 ns every
2.75 ns, the dtc bench's trigger period, first at 2 ns; the steering gate its complement 10 ps
later) from an operating point with mic off. Prints the ramp current and the filter node at 0.8 ns
into ramps 0, 1, 10, 32, 64, 96 and 128 against ramp 0's.
    python3 characterise/dtc_mirror_drift.py CORNER 12x12:60x12 12x12:60x12+s
Schematic (ngspice 45, the kit's BSIM-CMG; the pulses are ideal sources: a study of the mirror
alone, not of the DTC).
"""
import sys, pathlib, tempfile
ROOT = pathlib.Path(__file__).resolve().parents[1]; sys.path[:0] = [str(ROOT), str(ROOT / 'characterise')]
from benches import spice
import dtc_mirror as dm
corner = sys.argv[1]
c = dm.corners()[corner]; vdd = float(c['vdd'])
with tempfile.TemporaryDirectory() as td:
    spice.write_spiceinit(td)
    for spec in sys.argv[2:]:
        devs = dm.mirror_devices(*dm.parse(spec.replace("+s", "")))
        cell = dm.cell("mir", devs, None).replace("Nmic t vdd m", "Nmic t s m").replace(".subckt mir vdd vss ib t", ".subckt mir vdd vss ib t s").replace("250k*rscale", "250k*rscale").replace("cw_ibf ibf vss {cwire}", "cf ibf vss {2p*cscale}")
        steer = spec.endswith("+s")
        if steer:
            cell = cell.replace(".subckt mir vdd vss ib t s", ".subckt mir vdd vss ib t s sd").replace("Nmic t s m vss nmos_rvt l=20n nfin=10", "Nmic t s m vss nmos_rvt l=20n nfin=10\nNmdm vdd sd m vss nmos_rvt l=20n nfin=10")
        T = 2.75e-9; n = 130
        L = ["* drift", dm.header(c), ".include %s" % dm.DRIVERS, dm.subckt_text(dm.BIAS, "bias"), cell,
             "vdd vdd 0 {vdd}", "vtt t 0 %g" % (0.82*vdd),
             "vs s 0 pulse(0 %g 2n 20p 20p 1n %g)" % (vdd, T),
             "xb vdd 0 vdd bcp ib bvco bias", "xl1 bcp 0 ib_sink", "xl2 bvco 0 ib_sink",
             ("xm vdd 0 ib t s sd mir" if steer else "xm vdd 0 ib t s mir"), "vsd sd 0 pulse(%g 0 2.01n 20p 20p 1n %g)" % (vdd, T), ".nodeset v(xb.pg)=%g v(xb.n1)=0.27" % (vdd-0.23),
             ".option rshunt=1e10", ".tran 5p %g 0 20p" % (2e-9 + n*T)]
        for k in (0, 1, 10, 32, 64, 96, 128):
            tm = 2e-9 + k*T + 0.8e-9
            L += [".meas tran i%d FIND i(vtt) AT=%g" % (k, tm), ".meas tran v%d FIND v(xm.ibf) AT=%g" % (k, tm)]
        L += [".end", ""]
        v = dm.ngspice(td, "drift.sp", "\n".join(L))
        i0 = v["i0"]
        print(spec, corner, " ".join("k%d: I %+.3f %% ibf %+.3f mV" % (k, (v["i%d"%k]/i0-1)*100, (v["v%d"%k]-v["v0"])*1e3) for k in (0,1,10,32,64,96,128)), "I0 %.3f uA" % (-i0*1e6))
