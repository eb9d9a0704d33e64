# The bias cell's operating point beside the VCO (ff_cold)

**Seen.** With the bias cell for per-fin mismatch in circuits/ (commit da1ddd6), bench vco and
bench phases stopped at ff_cold (`nice -n 19 taskset -c 4-7 signoff sim signoff/rudi.toml vco
phases mmd --corner ss_hot,ff_cold`, schematic): vco_b10 (band 10) and band_b14 (phases' band
search, band 14) with 'timestep too small'. The log of vco_b10: dynamic gmin stepping, true gmin
stepping and source stepping all failed ("singular matrix: check node xvco.vsn"), then the
transient's own operating point gave "trouble with node xbias.n1" at the initial time point, with
branch currents of 10^5 A in the log's last iterate. The other 14 bands and ss_hot converged.
bench mmd, which has no bias cell, ran at both corners (0 ratio errors).

**Cause.** The cell is a beta multiplier in weak inversion with 31 devices of up to 4096 fins
(circuits/bias.sp). Its dc solution, reached from ngspice's zero first guess, has to climb
through the start-up's branch while the VCO's ring is held by .ic; at ff_cold on two bands the
homotopies did not find it. The cell alone converges at every corner (an op of the cell into
three ib_sink loads: pg 0.4596 / 0.4804 / 0.4636 V, n1 0.2697 / 0.2440 / 0.2827 V at tt /
ss_hot / ff_cold, vdd 0.700 / 0.665 / 0.735 V).

**Fix.** A .nodeset of the cell's two core nodes near those levels (benches/spice.py
bias_nodeset: pg = vdd - 0.23 V, n1 = 0.27 V at every corner), as benches/dtc.py already set for a
drawn die at ss_hot, in every deck that holds the cell with its operating point at the running
supply: bench vco's held decks (not its start from a supply ramp, whose operating point is at a
dead supply), bench phases' decks, and the noise decks of the VCO and the DTC (benches/noise_vco.py,
benches/noise_dtc.py); benches/dtc.py keeps it for a drawn die's decks (bench mismatch), as
before, through the same function (its nominal decks converged at every corner without it). A nodeset is
Newton's first guess, not a constraint: the solution is the circuit's own.

**After** (`nice -n 10 taskset -c 4-7 signoff sim signoff/rudi.toml vco phases --corner ff_cold`,
the tree of commit da1ddd6 with this change): bench vco at ff_cold f_min 2.745 GHz, f_max 7.793
GHz, band overlap 33.18 %, the start from rest passed; bench phases spacing_error 3.2709 deg (3.6
CPU-minutes). In the same tree before the change: bench vco at tt f_min 2.3293 GHz, f_max 6.0651
GHz, overlap 40.61 %, and at ss_hot 1.858 / 4.6079 GHz, 36.84 %; bench phases 3.37 deg at tt and
3.5652 deg at ss_hot (those decks had converged without the guess).

**Then, at ss_hot.** In the clean-clone CI run of commit 6006bc4 (`env HOME= CI=true bash .ci/run`)
bench phases stopped at ss_hot: band_b03 with 'timestep too small', "initial timepoint: trouble
with node n.xbd2.np1#t" (a device of the band driver) after an operating point that dynamic gmin
stepping completed. The fixed guess is 45 mV off pg at ss_hot (vdd - 0.23 = 0.435 V against the
cell's 0.4804 V). The same deck with the cell's own levels (pg 0.4804, n1 0.244 V) and with no
guess at all both ran (ngspice on the run's deck, edited by a study script). Fix: bench phases
takes the cell's own operating point at the corner (benches/spice.py bias_levels: one op of the
cell alone into three ib_sink loads, in the run's folder, once for each netlist, a drawn die's
too) as its guess; the other decks keep the fixed guess, which ran at every corner in that CI
run (bench vco, bench model's noise decks, the loop's DC deck, bench mismatch's drawn DTC dies).
