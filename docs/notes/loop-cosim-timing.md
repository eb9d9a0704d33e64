# loop: d_cosim's "XSPICE time is behind vtime", and whether the logic ever reached the blocks late

- What was seen: the closed-loop pass at ff_cold printed "XSPICE time is behind vtime" dozens of
  times from the accumulator's d_cosim instance; nothing checked whether a divider ratio or a DTC
  code then reached its block late.
- What the message means (ngspice 45, the d_cosim code model's source): at the end of each analog
  time step that converged, d_cosim runs the logic (Icarus) forward to that step's time, replaying
  the input changes queued during the step. ngspice may still reject that step on its truncation
  error and retry a shorter one; the logic cannot go back, so at the end of the retried step its
  time is ahead of the analog time, and d_cosim prints the message. If no input changed during the
  retried step, nothing is lost: the logic already ran to a later time with the same inputs. If an
  input did change (a clock edge crossed the adc_bridge in the retried step), d_cosim drops it
  with "Warning simulated event is in the past"; an output the logic made before the analog time
  is put out with "output scheduled with impossible delay" or "client simulator requested output in
  the past". The message alone is therefore harmless; the other three are a lost clock edge or a
  late output.
- Fix (the bench now checks it, and fails on it):
  - benches/spice.py counts "event is in the past", "impossible delay" and "output in the past"
    among its failure words, so any run in which d_cosim dropped an edge or put an output out late
    fails;
  - benches/loop.py measures, in the closed-loop pass, every crossing of every logic output at its
    dac_bridge (n0..n4 and code0..7 against the fb edges that clock them; with rudi_ctrl also the
    band, pump code, dtc_en, cp_en, hold and bias_en against the reference edges) and fails when
    one comes more than 60 ps after the latest edge of its clock (logic_update_delay_max_ps,
    logic_updates_late); and it replays the logic's Python mirror (model/loop.py Accumulator for
    rudi_accum, model/ctrl.py RudiCtrl for rudi_ctrl) on the run's own edges and requires the
    words the blocks saw after every edge to be the mirror's (logic_mismatches): a dropped or
    doubled clock edge shifts the sequence and is caught even where no timing is late.
  - It prints the number of "behind vtime" messages of its passes (cosim_time_behind_messages).
- Runs that checked it (closed-loop pass, 85 or 100 reference cycles): rudi_accum at tt and
  ff_cold (89 to 104 fb clocks replayed), rudi_ctrl at tt, ss_hot and ff_cold with 2 and 3 ps steps
  (371 to 373 clock edges of both domains replayed): 0 to 80 "behind vtime" messages a run (80 at
  ff_cold, 3 ps), every logic output change 13.9 to 15.0 ps after its clock edge, none late, no
  word different from the mirror's, and no dropped event or late output in any log. So in these
  runs no divider ratio, DTC code or control level reached a block late. The runs are listed in
  docs/notes/loop-bench-cpu.md.
