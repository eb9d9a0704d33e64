# The bias cell's start-up chain: nodes held by leakage alone, and operating points that failed

- What broke: bench vco's held-start decks (the ring's eight nodes set by .ic, the operating point
  solved with them held, then the transient) stopped at their first time point ("Transient op
  failed, timestep too small"; "The operating point could not be simulated successfully"), so the
  bench gave no tuning curves there; bench dtc's deck stopped the same way at the slow process's
  -20 C, 0.665 V crossing. Seen (schematic, `signoff sim signoff/rudi.toml vco` or `dtc` at the
  crossing rows' `at` points):
  - with the bias cell before and KLU: the slow process at -20 C and 0.665 V, band 2
    (`signoff sim signoff/rudi.toml vco --at temp=-20,105 --at vdd=0.665,0.735` on commit
    d46c42b);
  - with the diode bias cell (its start-up as before) and KLU: the same crossing, band 7, and in
    study copies with other footer sizes band 0 or 1 there, band 1 at -20 C and 0.735 V, and
    band 0 at ff_cold with mft 42, mfo 50, mfm 14;
  - with KLU taken out and rshunt = 1e12: ff_cold band 10, tt at -20 C and 0.665 V band 13, tt at
    -20 C and 0.735 V band 7, the slow process at -20 C band 4 (0.665 V) and band 6 (0.735 V).
  The bias cell's core had its own levels as .nodeset in every one (benches/spice.py
  bias_levels). ngspice's gmin stepping, true gmin stepping and source stepping all failed before
  its transient operating point, and its singular-matrix warnings named xbias.sx and xbias.xs3.
- Cause: the start-up chain. ms1a/c/b (three NMOS in series, gates on pg) and ms2a/b (gates on
  en) ran from pg to n1; in operation pg - n1 is -0.07 to +0.23 V, so the chain is off, and its
  inner nodes sx, xs1, xs2, xs3 sat between off devices with nothing but their leakage to hold
  them. At -20 C that leakage is so small that Newton's matrix is near singular there (the kit's
  OSDI devices add no gmin). With the chain taken out of the cell (its inner nodes and their wire
  capacitors with it) the same failing decks converged, with KLU and with the default solver
  (study copies of eleven decks, ngspice alone, to 0.3 ns).
- Simulator options were tried first and not kept. rshunt = 1e10 (10 GOhm from every node to
  ground) let every failing deck converge, but in the clean-clone CI run of commit 72719eb it left
  the loop bench's band 0 deck at ss_hot (vctrl 0.35 V, from the ring's .ic) stuck in a static
  state after 0.6 ns: from the same operating point the ring ran with rshunt at 1e9, 1e11, 1e12 or
  1e13, with none, with KLU, and with no bias nodeset. Convergence that rests on such an option
  is not a property of the circuit. (rshunt = 1e12 alone left five of the decks failing,
  `rshunt = 1e12 noopiter` two, `itl1` of 500 to 2000 most of them.)
- Fix (circuits/bias.sp): ms2, the en switch, one device on the pg side, then ms1, one device
  (gate pg, 1 fin) to n1. ms2 is on in operation, so the node between them is held at pg, and no
  node of the cell sits between two devices that are off. Every failing deck converged with the
  benches' own options (KLU in bench vco; bench dtc's tolerances), the loop's band 0 deck at
  ss_hot ran, and the cell starts from a supply ramp at all twelve crossings and the three corners
  (a 400 ns transient from the ramp, outputs into ib_sink, the same currents as before within
  0.4 %). One device leaks into n1 a little less than the chain did where pg - n1 is largest
  (105 C, 0.735 V): the outputs +1.21 % at tt and +1.85 % at the fast process there against
  +1.45 % and +2.18 % with the chain, against the cell with no start-up (DC operating points);
  at -20 C neither moves them. A 60 nm or 100 nm single device leaked 0.72 % and 0.46 % at the
  fast hot crossing but is an extrapolation of the kit's card (fitted near 21 nm), and no figure
  needs it.
- Not kept either: an inverter on n1 driving an NMOS that pulls pg down, in series with an en
  switch. Its operating points matched the cell without a start-up within 0.01 %, but from a
  supply ramp at the -20 C crossings n1 rose to 0.25 V on the ramp's coupling with 0.08 uA in the
  core, the inverter read that as running, and the transient stopped ('timestep too small' at
  xbias.n1, 7 ns): n1's level does not tell a started cell from one that is not, over the corners.
- The benches keep the bias cell's own levels as their .nodeset (benches/spice.py bias_levels, a
  drawn die's copy by its own name): the levels move with the crossing (n1 from 0.32 to 0.46 V),
  where one fixed guess does not.
