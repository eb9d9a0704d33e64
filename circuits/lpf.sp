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
* Sizes (docs/loop_design.md, "Filter"): the pump runs at code 1 at every divider ratio
* (ICP_BY_NINT = 1, 1, 1, 1, 1; about 54 uA at tt), and the VCO's gain over the bands and the
* vctrl range where the loop runs (0.25 to 0.50 V) spans 0.92 to 2.34 GHz/V over the three
* corners (schematic tuning curves, docs/loop_design.md). Kvco / N hardly changes with N (a ring's
* gain grows with its frequency), so the spread that the filter must take is the gain's own
* over vctrl and corners, with the filter's own 20 % spread on top.
* The shape: a search over C1 / C2 = 6 .. 40 and Ctot = 60 .. 170 pF in the sampled linear view
* (model/linear.py design_point, every fourth frequency, on the VCO before its rework), each
* with R1 set to centre the bandwidths, gave the largest least margin at C1 / C2 = 25 to 40 and
* Ctot = 100 to 130 pF, the phase margin growing with C1 / C2. On the present VCO's curves the
* phase margin at the low-gain end bound the margin, so C1 went from 97 to 115 pF (C1 / C2 = 38)
* and R1 was centred on the whole grid (docs/loop_table.py; R1 2.4 to 2.6 kohm and C1 97 to
* 130 pF tried):
*   R1 = 2.50 kohm, C1 = 115 pF, C2 = 3.03 pF (nominal; with the corner's scale factors),
* which give 2.21 to 5.42 MHz and a phase margin of at least 57 degrees over the three corners,
* every frequency of 3.0 to 4.0 GHz (10 MHz steps) and every serving band (linear view on the
* VCO's tuning curves at 50 mV steps; not the model rows).
.subckt lpf vctrl vss
r1 vctrl vc1 {2.50k*rscale}
c1 vc1 vss {115p*cscale}
c2 vctrl vss {3.03p*cscale}
cw_vc1 vc1 vss {cwire}
.ends lpf
