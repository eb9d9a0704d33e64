# vco and dtc benches: the operating point at ff_cold and the -20 C crossings

- What broke: bench vco's held-start decks (the ring's eight nodes set by .ic, the operating point
  solved with them held, then the transient) stopped at their first time point ("Transient op
  failed, timestep too small"; "The operating point could not be simulated successfully"), so the
  bench gave no tuning curves there. Bench dtc's deck stopped the same way at the slow process's
  -20 C, 0.665 V crossing. Seen (schematic, `signoff sim signoff/rudi.toml vco` or `dtc` at the
  crossing rows' `at` points):
  - with the bias cell before and KLU: the slow process at -20 C and 0.665 V, band 2
    (`signoff sim signoff/rudi.toml vco --at temp=-20,105 --at vdd=0.665,0.735` on commit
    d46c42b);
  - with the bias cell of circuits/bias.sp and KLU: the same crossing, band 7, and in study
    copies with other footer sizes band 0 or 1 there, band 1 at -20 C and 0.735 V, and band 0 at
    ff_cold with mft 42, mfo 50, mfm 14;
  - with KLU taken out and rshunt = 1e12: ff_cold band 10, tt at -20 C and 0.665 V band 13, tt at
    -20 C and 0.735 V band 7, the slow process at -20 C and 0.665 V band 4, at -20 C and 0.735 V
    band 6; with rshunt = 1e12 and noopiter still ff_cold at -20 C, 0.665 V band 8 and the slow
    process at -20 C, 0.735 V band 8.
  The bias cell's core had its own levels as .nodeset in every one (benches/spice.py
  bias_levels); with no nodeset the tt -20 C deck failed too. In the failing runs ngspice's
  gmin stepping, true gmin stepping and source stepping all failed before its transient
  operating point, and its singular-matrix warnings named the bias cell's xbias.sx and xbias.xs3.
- Cause: the bias cell's start-up chain. ms1a/c/b (three NMOS in series, gates on pg) and ms2a/b
  (gates on en) run from pg to n1, and in operation pg - n1 is -0.07 to +0.23 V: the chain is
  off, and its inner nodes sx, xs1, xs2, xs3 sit between off devices with nothing but their
  leakage to hold them, which at -20 C is so small that Newton's matrix is near singular there
  (the kit's OSDI devices add no gmin). With the chain taken out of the cell (its inner nodes and
  their wire capacitors with it) the same twelve failing decks converged, eleven of them with KLU
  too (study copies, ngspice alone, to 0.3 ns). The cell before had the same chain, with pg - n1 at
  0.1 V at the slow cold crossing, and failed once.
- Fix: in the benches, `rshunt = 1e10` (10 GOhm from every node to ground, 70 pA at 0.7 V, the
  option the DC decks of benches/blocks.py and benches/mismatch.py already take): every one of
  the twelve decks converged with it (with the default solver; `rshunt = 1e12` alone left five
  failing, `rshunt = 1e12 noopiter` two, KLU with rshunt two of four, `itl1` of 500 to 2000 most).
  benches/vco.py takes `.option method=trap rshunt=1e10` (KLU out: it had given the same
  frequency to six digits with 27 % less CPU, vco-bench-cpu.md); benches/dtc.py takes rshunt =
  1e10 and the bias cell's own levels as .nodeset for the nominal die too (its failing deck
  converged with either).
- Not done: a start-up whose devices all have driven terminals in operation. One was tried (an
  inverter on n1 driving an NMOS that pulls pg down, in series with an en switch): its operating
  points matched the cell without a start-up within 0.01 %, but from a supply ramp at the -20 C
  crossings n1 rose to 0.25 V on the ramp's coupling with 0.08 uA in the core, the inverter read
  that as running, and the transient stopped ('timestep too small' at xbias.n1, 7 ns): n1's level
  does not tell a started cell from one that is not over the corners. The old chain also adds its
  leakage to n1 at 105 C, where pg - n1 is largest: +1.5 % on the outputs at tt, 105 C, 0.735 V
  and +2.2 % at the fast process there (operating points with and without the chain).
- Check: bench vco at ss_hot and tt with rshunt gave the figures of the same circuits' runs
  without it (f_max 4.5854 GHz and 46.0 % overlap at ss_hot, 48.0 % at tt).
