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
* Sizes (design of the first closed loop): with the pump current Icp, the VCO gain Kvco in the lock
* band and N = 14.375, the crossover is put at wc = 2 pi 3.2 MHz and the zero and the pole a factor
* sqrt(b + 1) = 3.74 either side of it (b = C1/C2 = 13: a phase margin of 60 degrees):
*   Ctot = Icp Kvco sqrt(b + 1) / (N wc^2),  C1 = Ctot b / (b + 1),  C2 = Ctot / (b + 1),
*   R1 = sqrt(b + 1) / (wc C1).
* Icp = 42.4 uA (benches/blocks.py, tt) and Kvco = 1.92 GHz/V (benches/vco.py, tt, the lock band 7
* at 3.59 GHz) give Ctot = 52.4 pF, C1 = 48.7 pF, C2 = 3.74 pF, R1 = 3.82 kohm; model/linear.py
* gives the crossover, margin and bandwidth that follow (docs/loop_design.md).
.subckt lpf vctrl vss
r1 vctrl vc1 {3.823k*rscale}
c1 vc1 vss {48.67p*cscale}
c2 vctrl vss {3.74p*cscale}
cw_vc1 vc1 vss {cwire}
.ends lpf
