* Block a: fins counted as nfin x nf x m, l = 40 nm as two gates, a MOS capacitor, one capacitor,
* one wire load (not a device) and one resistor.
.subckt a vdd vss g h out
m1 out g vss vss nmos_rvt l=20n nfin=4 nf=3 m=2
m2 out h vdd vdd pmos_lvt l=40n nfin=5
mcap x g x vdd pmos_slvt l=20n nfin=8
c1 x vss {40f*cscale}
cw x vss {cwire}
r1 x out {10k*rscale}
.ends a

* Block b: three instances of half (one with m=2) and a 2 pF capacitor.
.subckt b vdd vss i
xh1 vdd vss i half m=2
xh2 vdd vss i half
c2 i vss 2p
.ends b

.subckt half vdd vss i
mh1 n1 i vss vss nmos_lvt l=20n nfin=3
mh2 n1 i vdd vdd pmos_lvt
+ l=60n nfin=2
.ends half
