# Behavioural blocks

Stand-ins with the same names and ports as the transistor blocks in circuits/, for fast studies of
the loop only: B-sources and XSPICE digital primitives, ideal by design. They are never in a
sign-off row and never in the loop bench that judges the transistors. A study swaps one of them in
by including this folder's file after the cells' netlist (a later .subckt of the same name wins
in ngspice only if the first is removed, so the study script builds its netlist from the chosen
files instead; benches/loop.py does this with --behavioural BLOCK,...).

| block | stand-in |
|---|---|
| pfd | XSPICE flops with a 40 ps reset delay, bridges with set delays; `early` a flop sampling fb on ref |
| cp | a B-source current of +-icp into vctrl, smooth in up/dn; hold as a conductance to 0.35 V |
| vco | an amplitude-limited quadrature oscillator at f(band, vctrl), eight tanh comparators |
| phase_buf | eight tanh limiters, no delay |
| mmd | not yet: the transistor divider serves |
| dtc | retiming flop (XSPICE), then a ramp whose start voltage sets a delay offset + code x lsb |
| bias | three 10 uA sources switched by en |
