# The whole run with every wire load doubled: what moved and what broke

The run: `make wire2` (`signoff run signoff/rudi.toml -D wires=2`) in a clean clone of commit
40038bd on this machine (8 cores shared with two to four other simulation jobs), 57.1 minutes of
wall time, 17 744 s user + 239 s system (300 CPU-minutes), verdict SIGNOFF FAIL. Its partner at
1x is the clean-clone CI run of commit 9551ec1, whose circuits, cells and benches are those of
40038bd (the commits between them add the integer-mode mode of the loop bench, the packaged model
and the flow bench). docs/wire2.md is generated from the two runs (docs/wire2.py).

**What barely moved, and why that is not the layout.** The VCO's range, band overlap and gain, the
DTC's full scale, INL and LSB, the bias currents and the pump's DC currents moved by 1.5 % or less
(the pump's DC mismatch not at all: capacitance does not enter a DC figure). cwire is 0.15 fF a net
(0.30 fF doubled) against the ring's 64-fin inverters and the band's 72 to 576-fin capacitors on
every ring node, so doubling it is a small change there. "Known facts about signoff, ngspice, ASAP7 and the flow here", section "Oscillator and loop
design", says an extracted ring runs at 0.45 to 0.8 of its bare schematic; the doubled-wire
run does not stand for that: at 0.8 of today's speed the VCO's top at ss_hot would be 3.79 GHz,
below the 4.0 GHz row. The doubled-wire run stands for the specification's layout check on this
kit, and it did not pass: it ended SIGNOFF FAIL, with the failures listed below. The VCO's range,
which it moved little, is met in it; the larger extracted slow-down is a risk that it does not
cover, noted here and not on any row.

**What moved a lot: the small gates.** The PFD's reset pulse grew by 31 to 36 % (53 to 73 ps at
ss_hot), the divider's clock-to-div by 34 % (49 to 66 ps at tt, 89 ps at ss_hot), the reference
receiver's delay by 15 %, and the DTC's code-0 offset by 6 to 8 %: 1-fin gates, where 0.15 fF is a
fair share of a node. The project's PFD rows (pulse at least 22 ps, at most 100 ps) hold with 27 %
to spare at the worst (73 ps).

**What failed at 2x.**
- model_agreement at ss_hot: 21.45 % against 20 % (6.57 % at 1x). The transistor loop settles
  8 ps further from the reference than at 1x (mean of the last 50 cycles -11.5 ps against -3.5 at
  1x), while the model's trajectory settles where it did (-3.5 ps): the model does not hold what
  moved the lock point. lock_phase there is 13.5 ps (5.1 at 1x), still met. At tt nothing shifted
  (-6.7 against -6.0 ps). When this run was written up the cause was not known (the blocks bench's
  own PFD and pump lock point moved by 1.35 ps only). It was found later, in diagnosis runs of the
  loop bench at ss_hot (docs/notes/loop-ss-hot-2x-offset.md): the closed loop starts 343 ppm slow
  at 2x (100 ppm at 1x), because the bench sets the start vctrl from the VCO bench's curve gain
  while the macro's VCO has about 5 % less, and the model starts at its own lock frequency. A
  second open-loop pass that measures the macro's gain brought model_agreement at 2x to 9.99 % in
  a study copy of the bench; that copy was not kept and is not in the repository, and the bench is
  unchanged. The row stands on signoff/pending as wire2_model_agreement_ss_hot.
- Bench model at tt stopped in the VCO's impulse-sensitivity deck ("timestep too small" at a
  kick), so none of its rows has a figure at tt at 2x, and the loop-filter fault could not be
  judged (its row had no figure without the fault): docs/notes/vco-kick-step.md has the cause and
  the fix (a 1 ps step in that deck).
- flow_setup_slack at tt: -1.71 ns at 2x. The 1x run of 9551ec1 had no flow bench, so the row had
  no figure there. It is the setup slack of the logic from before every falling-edge result was
  given a rising-edge register (docs/notes/flow-fb-low-phase.md). docs/wire2.md lists it under 'No figure' only: it was written
  before docs/wire2.py judged a figure that one run alone has by itself, and it has not been
  written again since, as the two run folders are no longer on this machine.
- Missed at both wire loads: phase_spacing at every corner (14.6 to 15.4 degrees at 2x; on
  signoff/pending) and the blocks bench's pump mismatch at ss_hot (2.05 % at code 0, 1.92 % at
  code 1, against the project's own 1.8 % rows; the same at 1x), fixed after these runs by the
  pump's new sizes (docs/notes/cp-mismatch-ss-hot.md).

**Thin at 2x.** lock_phase at ff_cold 23.4 ps against 25 (6.3 % inside) from an 84 ps start (the
first compared edge's placement missed the aimed 60 ps), lock_freq at ff_cold 84.3 ppm (15.7 %
inside), dtc_gain_error at ss_hot 0.4867 % against 0.5 (2.7 % inside; 5.8 % at 1x).

**CPU.** The loop bench took 27.0 (ss_hot), 28.9 (tt) and 30.7 (ff_cold) CPU-minutes and 29 to 32
minutes of wall time in this run, against 38 to 54 CPU-minutes a corner in the CI run of 9551ec1:
the same time points (110 000), so the difference is the machine's load (that run shared the
machine with other simulation runs for its first 40 minutes).

**The rerun (commit ef5ba91).** `make wire2` in a clean clone of ef5ba91 (the circuits and
logic of the clean-clone CI run of 411a474, which is the 1x run of docs/wire2.md now), on this
machine's 8 cores with nothing else running: SIGNOFF FAIL, spec 15 of 37 items passed in
4 220 s, the four faults caught in 953 s. What failed at 2x (signoff/pending, wire2_loop and
wire2_blocks; the rows in docs/wire2.md):
- bench loop, no figure at any corner: tt and ss_hot started at 39.73 and 38.29 ps, under the
  bench's 45 ps minimum (51.25 and 52.35 ps at 1x), and printed 22.859 and 12.494 ps, 5.531 and
  26.348 ppm, model agreement 46.94 and 22.04 % before that check; ff_cold's pass 2 ended
  (2 417 CPU-s) as the bench reached its 50 minutes, before it printed its figures;
- bench blocks and bench model at ss_hot stopped in the early detector's deck (pfd_early_0,
  'timestep too small'), so the block rows and every model row at ss_hot have no figure at 2x;
- bench mmd at ff_cold: 'missing div edges: 4.4 GHz: 5 of 6 cycles; 3.0 GHz: 5 of 6 cycles'.
The model rows at tt and ff_cold, the VCO, DTC, phase, power, logic and flow rows were met at 2x.
The causes were not looked for when this note was written. The row wire2_model_agreement_ss_hot of the run
of 40038bd is now part of wire2_loop; wire2_model_tt is gone, as bench model ran whole at tt.

## The doubled-wire run of commit ebfa6a3

`make wire2` in the clean clone of the CI run of ebfa6a3 (four bench runs at once; 90.8 minutes,
SIGNOFF FAIL, the spec check 28 of 45 items, the four faults caught at 2x in 119 s); docs/wire2.md
compares it with that CI run (1x, the same commit). What failed at 2x, and why:
- Bench loop at tt and ss_hot: its pass 2 started at 42.07 and 39.15 ps, under the bench's 45 ps
  minimum (signoff/pending wire2_loop: the start vctrl is corrected with the VCO bench's gain, and
  the macro's VCO has some 5 % less; not mended). ff_cold ran whole: 9.125 ps, 63.178 ppm,
  15.15 %.
- Bench model at every corner: pfd_pulse's deck stopped with 'timestep too small' 86 ps after a
  falling reference edge (node rs1 at tt), outside the falling edges' 60 ps window. Mended in
  commit d457773 (the window to 100 ps; docs/notes/blocks-time-step.md has the runs that checked
  it), not yet run whole at 2x.
- Bench power at tt: no figure inside its 30 minutes. A run of bench model at 2x at the three
  corners on d457773, started by hand beside the doubled-wire run, shared the machine with it for
  its last 45 minutes (stopped at 31 to 37 minutes, as it could not end inside its own 45).
Met at 2x at every corner where they ran: the VCO's rows, the DTC's, phase_spacing, the divider
(0 errors, 12 cycles at every corner: bench mmd's run A at run B's step, commit f4a665b), the
block checks, bench mismatch's rows (the mm_trim rows are bench model's: no figure), the logic's and the
flow's.

