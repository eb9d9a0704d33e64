# The VCO's kick deck stopped with "timestep too small" (doubled wires, tt)

**Seen.** In the whole sign-off run with every wire load doubled (`make wire2`, commit 40038bd),
bench `model` at tt failed while measuring the VCO's impulse sensitivity: deck
nz_b07_v3573_kick (benches/noise_vco.py, band 7, vctrl 0.357 V) stopped at 2.758 ns, the peak of
the second 6 ps current kick into p0 (-1 fC), with "Timestep too small ... trouble with node
vbin3#branch" after a "singular matrix" warning at band capacitors' internal drain nodes
(xvco.mvp*b0). Every row of that bench at tt therefore had no figure in that run. The same deck
ran at 1x wires at all three corners, and at 2x at ss_hot and ff_cold.

**Tried on that deck, run in ngspice on its own (one thread):**
- ngspice's default sparse solver in place of KLU: the same stop at the same instant (this was
  committed first as the fix and then taken back);
- trap with reltol 1e-4, or with gmin 1e-11: the same stop;
- Gear integration: runs;
- trap with a 1 ps step in place of the vco bench's 2 ps, with KLU or without: runs, 6 CPU-s.

**Cause.** The kick is a triangle 6 ps wide; at the vco bench's 2 ps step the trapezoidal rule
met it in three steps, and at its sharp corner, beside the band capacitors' near-singular
internal nodes (source and drain on a band line at 0 V), the step control gave up.

**Fix.** The kick deck takes a 1 ps step, KICK_W / 6 (benches/noise_vco.py, KICK_TSTEP), and
keeps KLU and the trapezoidal rule; the vco bench's tuning curves keep their 2 ps. The deck takes
about 6 CPU-seconds, so the cost is a few seconds a corner.

**Later (the model bench's CPU).** A kick run at 2 ps between the kicks, with six steps of at
most 1 ps kept inside each kick by the kick current's own corners (one every 1 ps), ran at tt
with doubled wires at this note's point (band 7, 0.3573 V) and took 56817 Newton iterations
against 95633 at 1x; but it moved ss_hot's s_phi_flicker by +8.1 % and jitter_ps by +0.025 ps,
so the kick run keeps its 1 ps step (docs/notes/model-bench-cpu.md).

**Again at 1x wires, with the VCO's noise also measured at the ends of the vctrl range.** Bench
model at tt (`signoff sim signoff/rudi.toml model --corner tt`, the phase buffers at 16/32 fins
with their clock chain, commit 2e093b9) stopped in deck nz_b07_v2500_kick (band 7,
vctrl 0.25 V) at 12.683 ns, the start of a kick into vsn, with "timestep too small". The same deck
run on its own: the trapezoidal rule with KLU, Gear with KLU and the trapezoidal rule without KLU
all stopped at that instant; the trapezoidal rule with KLU at a 0.75 ps step ran to its end.
**Fix:** a kick deck that stops with "timestep too small" is run once more at 0.75 ps
(KICK_TSTEP_RETRY, benches/noise_vco.py run_kicks), the same kicks at the same times; any other
failure, or a stop of the rerun, still fails the bench. The rerun's log is NAME_kick_fine.log in
the run folder, and the step used is in the estimate's detail (kick_tstep_s).
