# The VCO's kick deck stopped with "timestep too small" under KLU (doubled wires, tt)

**Seen.** In the whole sign-off run with every wire load doubled (`make wire2`, commit 40038bd),
bench `model` at tt failed while measuring the VCO's impulse sensitivity: deck
nz_b07_v3573_kick (benches/noise_vco.py, band 7, vctrl 0.357 V) stopped at 2.758 ns, the peak of
a 6 ps current kick into p0, with "Timestep too small ... trouble with node vbin3#branch" after a
"singular matrix" warning at a band capacitor's internal drain node (xvco.mvp6b0). So every row
of that bench at tt had no figure in that run. The same deck ran at 1x wires at all three corners,
and at 2x at ss_hot and ff_cold.

**Cause.** The kick deck is the vco bench's deck (benches/vco.py), which takes KLU for its 27 %
saving (docs/notes/vco-bench-cpu.md). The band's MOS capacitors have source and drain on one
band line, so with the band bit at 0 V their internal nodes hang on their junctions only; at the
sharp corner of a kick KLU's factorisation met that near-singular pivot and the step control gave
up. Nothing in the circuit changed at that instant but the kick.

**Fix.** The kick deck takes ngspice's default sparse solver (benches/noise_vco.py kick_deck);
the vco bench keeps KLU for its tuning curves. Cost: that one deck's share of the model bench,
about a quarter more CPU on it.
