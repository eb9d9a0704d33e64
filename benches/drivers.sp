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
*              a diode-connected nmos, 2 fins, l=40n, as the blocks end their ib ports.
.subckt src_inv vdd vss in out
mn out in vss vss nmos_rvt l=20n nfin=4
mp out in vdd vdd pmos_rvt l=20n nfin=4
cw out vss {cwire}
.ends src_inv

.subckt ref_rx vdd vss in out
mn1 mid in vss vss nmos_rvt l=20n nfin=2
mp1 mid in vdd vdd pmos_rvt l=20n nfin=2
mn2 outb mid vss vss nmos_rvt l=20n nfin=4
mp2 outb mid vdd vdd pmos_rvt l=20n nfin=4
mn3 out outb vss vss nmos_rvt l=20n nfin=4
mp3 out outb vdd vdd pmos_rvt l=20n nfin=4
cw1 mid vss {cwire}
cw2 outb vss {cwire}
cw3 out vss {cwire}
.ends ref_rx

.subckt pfd_in_load vdd vss in
mn y in vss vss nmos_rvt l=20n nfin=2
mp y in vdd vdd pmos_rvt l=20n nfin=2
cw y vss {cwire}
.ends pfd_in_load

.subckt ib_sink ib vss
mn ib ib vss vss nmos_rvt l=40n nfin=2
.ends ib_sink
