# dtc: DNL steps at the upper bits once the ramp before the code range was short

- What broke: with the ramp before the code range cut from about 630 ps to about 280 ps (tt), the
  delay jumped by 0.30 to 0.70 ps too much at the bit-6 and bit-7 transitions (codes 63 to 64,
  127 to 128, 191 to 192; development runs of benches/dtc.py on 14 codes at 4.0 GHz, tt and
  ss_hot), against under 0.1 ps at the lower bits.
- Cause: a plate that has not reached vss by the trip has not yet moved its full charge onto the
  ramp node, and the delay counts charge. The plate switches mbs_k had 4.7 fF of plate a fin on
  bits 5 to 7 and more fins a femtofarad below, so the upper plates settled slowest (about 50 ps),
  and the plate rail rp, cut from vdd at the ramp start, could only discharge through the switches
  of the plates that were stepped: its charge went through the small plates for some codes and
  through bit 7 for others. With 630 ps before the trip this had died out; with 280 ps it had not.
- Fix: mpn (8 fins) takes the rail to vss at the ramp start on its own, and mbs_k are sized at
  about 1.2 fF of plate a fin (1, 1, 1, 1, 2, 4, 8, 16 fins), with the driver of s raised to
  12/8 fins. On the same codes the delay against the end-point line became a smooth bow (0.28 ps
  at tt, 0.65 ps at ss_hot, 0.17 ps at ff_cold), the current's own nonlinearity over the code range.
