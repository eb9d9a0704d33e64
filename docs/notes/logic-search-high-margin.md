# Logic bench: ref_out_of_range_high sits a third of a count past its tolerance

**Seen.** With the band after reset moved from 0 to 8 (the middle of the range), the logic bench
(`signoff sim signoff/rudi.toml logic`, RTL in Icarus and the Python mirror around the loop
model's Plant, model/params/tt.json, noise on) misses the case ref_out_of_range_high: the search
ends at band 0 with a count of 60 against the target 64 and the tolerance 4, so it takes band 0,
the loop locks, and search_fail never rises (RTL and mirror agree). The mirror gives the same at
seeds 1 to 7. Before the change the count was 59 (a fail, as the case wants). Figures from the
model, not from the schematic.

**Cause.** At the search's vctrl in that window (0.353 V, still rising to the hold level 0.359 V)
band 0 runs the count to 59.3 on average at the 370 MHz reference and N = 16 + 255/256 (the
Plant's curve: 59.18 at 0.350 V, 59.29 at 0.353 V, 59.51 at 0.359 V): a window of 64 reference
cycles reads 59 or 60 by the phase of the fb edges against it, and 60 is inside the tolerance.
The band during the bias wait (8 after reset, 0 before) sets that phase; with the mirror and the
reset band forced to 0, 4, 8, 12 or 15 the count read 59, 59, 60, 59 and 60. So the case sat a
third of a count past its tolerance and passed or missed by the phase; nothing in the search
changed.

**Fix.** The band search now also fails when it ends at an end band with the count still
outside by more than one count whatever the tolerance (rtl/rudi_bandsearch.sv, docs/registers.md),
and the case was placed by each parameter file's own curves (N = 16 and a reference 5 % above band
0's curve at 0.50 V, the top of the loop's vctrl range: docs/sequence.md), with two near-edge
cases 4 % beyond the end bands. In the logic bench of the merged logic (`signoff sim
signoff/rudi.toml logic`, commit 4519d7f, model/params/tt.json, seed 1) ref_out_of_range_high
ends in FAIL at band 0 (search_fail at 1.314 us, never locked), and so do the near-edge cases; in
the bench's runs at all three parameter files too (docs/notes/logic-bench-runs.md).
