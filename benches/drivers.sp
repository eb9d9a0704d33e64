* Bench drivers and loads of kit transistors, shared by the benches (not cells of the IP).
*
* src_inv      a clock driver stage: a source's pulse passes a source resistor into two of
*              these, so a block's clock input sees a real edge from a real output impedance.
*              nfin=4 each side: a few-ps edge into a few fF (characterise/tables: inverter
*              delay against load).
* ref_rx       the reference receiver in front of the PFD: two inverters, the second nfin=4,
*              standing for the reference's input buffer on the chip.
* pfd_in_load  the PFD's clock input as a load: one inverter input of 2 fins a side.
* ib_sink      a bias output's receiver when the block it feeds is absent from a bench:
*              a diode-connected nmos_rvt, 2 fins, with a 40 nm gate drawn as two l=20n gates
*              in series (Nn1 over Nn2, inner node x with {cwire}), as the DTC ends its ib port
*              (circuits/dtc.sp mid1/mid2). ASAP7 draws one gate length; a single l=40n device is
*              an extrapolation of the model card, and at the sink's 5 uA a fin the stack's vgs is
*              5.7 to 7.1 % higher and its gm (the load its 1/gm puts on a bias output in the
*              noise benches) 0.78 to 0.81 times the single device's (characterise/tables section
*              5a, "nmos_rvt l=40n/stack id=5u" at tt, ss_hot, ff_cold; docs/notes/l40-stack.md).
*
* This file is .included by the benches directly (not through signoff's netlist), so its devices
* carry the N prefix that the OSDI models need.
.subckt src_inv vdd vss in out
Nn out in vss vss nmos_rvt l=20n nfin=4
Np out in vdd vdd pmos_rvt l=20n nfin=4
cw out vss {cwire}
.ends src_inv

.subckt ref_rx vdd vss in out
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nn2 out mid vss vss nmos_rvt l=20n nfin=4
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4
cw1 mid vss {cwire}
cw2 out vss {cwire}
.ends ref_rx

.subckt pfd_in_load vdd vss in
Nn y in vss vss nmos_rvt l=20n nfin=2
Np y in vdd vdd pmos_rvt l=20n nfin=2
cw y vss {cwire}
.ends pfd_in_load

.subckt ib_sink ib vss
Nn1 ib ib x vss nmos_rvt l=20n nfin=2
Nn2 x ib vss vss nmos_rvt l=20n nfin=2
cw x vss {cwire}
.ends ib_sink

* lg_drv       a logic output as a logic cell's output stage would drive it: two inverters of kit
*              transistors, 1 fin a side then 4 fins a side (rvt, l=20n), so that every logic
*              signal that enters an analog block (the divider ratio, the DTC code, dtc_en, cp_en,
*              hold, the pump-current code) arrives with a real edge from a real output impedance,
*              not from an XSPICE bridge. 4 fins: "tt inv_rvt nfin=4" in characterise/tables drives
*              a few fF (a block's gate fins and {cwire}) in a few ps. In: the bridge's output.
.subckt lg_drv vdd vss in out
Nn1 mid in vss vss nmos_rvt l=20n nfin=1
Np1 mid in vdd vdd pmos_rvt l=20n nfin=1
Nn2 out mid vss vss nmos_rvt l=20n nfin=4
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4
cw1 mid vss {cwire}
cw2 out vss {cwire}
.ends lg_drv

* lg_drv1      a logic output as a logic cell's last stage drives it: one inverter of kit
*              transistors, 4 fins a side (rvt, l=20n), the second stage of lg_drv alone. In: the
*              logic's inverted level (in the loop decks a dac_bridge with out_low = vdd and
*              out_high = 0, which stands for the cell's internal node); out: the line, at the
*              logic's level. The loop bench drives its logic lines but the band lines with it.
.subckt lg_drv1 vdd vss in out
Nn out in vss vss nmos_rvt l=20n nfin=4
Np out in vdd vdd pmos_rvt l=20n nfin=4
cw out vss {cwire}
.ends lg_drv1

* lg_drv_band  a band bit of the logic into the VCO's band line: two inverters of kit transistors
*              (rvt, l=20n), 2 fins a side then 8 fins a side. In: the logic's output (in decks
*              the dac_bridge's). The line carries the MOS band capacitors of all eight ring
*              nodes (up to 8 x 576 fins on b3); their displacement currents cancel but for a
*              component at eight times the oscillation frequency (about 29 GHz), which the
*              line's own capacitance, not the driver, mostly sets. Lock-point runs of the vco
*              bench's deck, worst line, 8 fins: tt (band 7, 0.354 V) 10.0 mV peak to peak and
*              6.7 uA peak, ss_hot (band 3) 4.9 mV, ff_cold (band 11) 16.4 mV and 14.1 uA; with an
*              ideal source on each line instead, 94 uA (tt) and 287 uA (ff_cold) peak flow into
*              it. The frequency with 8 fins is 0.20 % (tt, 7.1 MHz) and 0.48 % (ff_cold,
*              17.4 MHz) under that with ideal band sources: a fixed offset of the tuning curve,
*              measured by the vco bench and taken up by the band search and the loop, not a
*              modulation at the loop's frequencies (the ripple is at 29 GHz, the same on every
*              phase). A larger last stage buys little: at tt, on the doubled ring before its
*              footer change (band 7, 0.363 V), 16 fins gave 9.2 mV and 0.18 %, 32 fins 7.9 mV
*              and 0.15 %, against 10.0 mV and 0.20 % with 8; at ff_cold 100 fF and 400 fF of
*              decoupling on each line (ideal, {cscale}) left 11.5 and 7.3 mV and an offset of
*              0.32 and 0.37 %, so the offset is not the ripple's and neither would buy much.
*              First stage 2 fins, a fanout of 4
*              ("tt inv_rvt nfin=2 load=fo4" in characterise/tables/tt.md section 4).
*              The vco bench prints band_ripple_mv and band_current_ua at each corner's lock point.
.subckt lg_drv_band vdd vss in out
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nn2 out mid vss vss nmos_rvt l=20n nfin=8
Np2 out mid vdd vdd pmos_rvt l=20n nfin=8
cw1 mid vss {cwire}
cw2 out vss {cwire}
.ends lg_drv_band
