# loop: the VCO's bias filter would drift through the whole run

- What broke: nothing failed, but the VCO's mirror gate sits behind a 500 kohm / 1 pF filter
  (circuits/vco.sp), about 0.5 us, and the loop deck starts from a dead supply (the pfd and the
  divider have no dc operating point), so the ring's bias current would still be rising over the
  whole 0.4 us run, which the loop would see as a frequency ramp.
- Cause: a cold start of the bias filter is a start-up matter (the sequencer's and the cold-start
  row's), not the locked loop's.
- Fix: the loop bench reads that node's voltage from the operating point of its own VCO preset
  run at the corner and sets it by .ic in the loop decks, as a settled bias would leave it.
