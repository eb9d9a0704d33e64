# loop: the DTC's new bias filter left its preset runs without an edge

- What broke: after the DTC gained a 250 kohm / 2 pF filter on its mirror's gate (circuits/dtc.sp,
  node ibf), the loop bench's DTC preset run (code 0) ended with "measure tout: out of interval":
  the DTC gave no output edge in its 13 ns, and the whole-macro passes would have run with a DTC
  whose current was still rising over half a microsecond.
- Cause: both start from a dead supply (the dynamic nodes of the PFD, the divider and the DTC have
  no dc operating point of their own), so every filter node starts at 0 V and needs several of
  its 0.5 us time constants to reach its level, as the VCO's did before
  (docs/notes/loop-vco-bias-filter.md).
- Fix: the bench finds every block of the VCO, the DTC and the pump whose subcircuit has a node
  ibf, runs the bias cell with those blocks from a dead supply for 4 ns and reads each block's
  bias input ib (at dc no current flows in the filter's resistor, so ibf settles at ib; the run
  fails unless ib moved by less than 1 mV in its last nanosecond), and sets ibf to that level by
  .ic in the DTC preset runs and in the macro passes. With rudi_ctrl the bias is off until the
  logic's first register write (about 5 ns); a second short run with bias_en rising at that time
  gives each filter's droop while it is off, and the macro passes start each filter that much
  higher, so that it is at its settled level when the bias comes on (1.3 mV for the DTC and
  0.6 mV for the VCO at tt).
