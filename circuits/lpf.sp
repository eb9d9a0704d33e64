* lpf: the loop filter of RUDI, a passive second-order RC filter.
*
*   vctrl --+------+
*           |      |
*           R1     C2
*           |      |
*     vc1 --+      |
*           C1     |
*           |      |
*   vss ----+------+
*
* Ports: vctrl (the charge pump's output and the VCO's control), vss.
* R1 and C1 give the loop its zero, C2 the pole that smooths the pump's pulses. ASAP7 has no
* resistor or capacitor device: both are ideal, scaled by the corner's {rscale} and {cscale}
* (the specification's 20 % passive spread).
*
* Sizes (design of the first closed loop; docs/loop_design.md gives the arithmetic): with the
* pump current Icp, the VCO gain Kvco in one band and N = 14.375, the crossover is put at
* wc = 2 pi 3 MHz and the zero and pole a factor sqrt(b + 1) = 3.74 either side of it
* (b = C1/C2 = 13: a phase margin of 60 degrees at the typical corner):
*   Ctot = Icp Kvco / (N wc^2) * sqrt(b + 1),  C1 = Ctot b / (b + 1),  C2 = Ctot / (b + 1),
*   R1 = sqrt(b + 1) / (wc C1).
* These values are for Icp = 40 uA and Kvco = 1.0 GHz/V (provisional, until the pump's and
* the VCO's measured figures replace them).
.subckt lpf vctrl vss
r1 vctrl vc1 {7.3e3*rscale}
c1 vc1 vss {27.2e-12*cscale}
c2 vctrl vss {2.1e-12*cscale}
cw_vc1 vc1 vss {cwire}
.ends lpf
