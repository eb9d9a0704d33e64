# loop: the run stalled at the reference source's edges

- What broke: the first transistor loop decks stopped with "Timestep too small; time = 6e-09,
  timestep = 2.5e-24" at the first falling edge of the reference, a pulse (and then a PWL) source
  of 25 ps edges behind 50 ohm; the node named in the message changed from run to run (a branch of
  some unrelated dc source). With the reference held at dc the same deck ran; with the falling edge
  moved by 37 ps it ran; with the edge moved by 114 ps it failed again, at that edge. A 0.5 ps
  maximum step ran, and so did nothing else tried at 2 ps (gear, reltol 1e-4, gmin, abstol and
  vntol, trtol, minbreak, KLU, a 100 fF pad on the reference input).
- Cause: the step that ngspice takes at a source breakpoint, when a fast transition elsewhere in
  the macro falls next to it, does not converge and is cut down to nothing; a 0.5 ps step costs
  four times the run time.
- Fix: the reference is a 250 MHz sine source (a crystal oscillator's output) behind 50 ohm into a
  100 fF pad and the reference receiver, which squares it up to 14 ps edges (20-80 %, tt); a sine
  has no breakpoints. The remaining breakpoints (supply ramp, reset release, pump enable) are few
  and away from the clock's edges.
