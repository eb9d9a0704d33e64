# ngspice slots: runs waited in no order, and the model bench ran out of its 30 minutes

- What broke: the clean-clone CI run of commit d3b7df0 ended SIGNOFF FAIL because bench model
  at tt had not finished after its 30 minutes (signoff's default limit), so the rows that it
  makes had no figure at tt, and the loop-filter fault (aimed at the project's row
  tt_loop_phase_margin) could not be judged: "spec:tt_loop_phase_margin fails without the fault
  too". The circuits and the model bench were those of the CI run of commit bd59a5f, which passed
  (4 294 s); this run took 5 909 s. Its logs were not kept, so the bench's own figures of that run
  are not known.
- What the logs of the clean-clone CI run of commit 4c4b9bc show (the same model bench; its run
  folder read file by file: each ngspice log's creation time is when its run got a slot, its last
  change when the run ended, and the deck's when the run began to wait):
  - the bench's runs spent most of its time waiting for a slot. At tt the band 2 tuning curve
    (0.43 CPU-minutes) waited 14.5 minutes, and the VCO noise runs, which wait for all 16
    curves, could only start at 15.0 minutes; one DTC code run waited 8.2 minutes;
  - a free slot went to whichever waiting run polled first (benches/spice.py _Slot tried the
    slots every 0.2 s, in no order), so with 20 to 30 runs waiting a run could wait behind many
    that came after it;
  - the mismatch dies were searched one at a time (18 early runs in one chain, each waiting for
    its slot): they ended 2.3 minutes after the block runs at tt and 8.3 at ff_cold, and the
    bench took 26.2 / 25.8 / 29.6 minutes (tt / ss_hot / ff_cold) of its 30.
- Fix (benches/spice.py, benches/model.py, benches/mismatch.py):
  - every waiting run keeps a marker with its level and the time it began to wait; a run tries
    for a free slot only when no run of a higher level waits and fewer than cores() runs of its
    own level began to wait before it: first come, first served within a level, the loop's
    runs first as before (tests/test_spice_slots.py: five runs on one slot go in their order, a
    loop run before a plain one in either arrival order, stale and garbled markers removed);
  - the model bench searches MISMATCH_WORKERS = 3 dies at a time (three chains of six runs);
    a die's runs are its own whatever the count, so its figures do not move with it
    (tests/test_mismatch.py); the mismatch part's Python CPU now counts the early runs' worker
    threads as well (before, only the calling thread's).
- Tried and taken back: a slot level for the model bench above the block benches'. In a run of
  the first wave of a CI run (`signoff sim signoff/rudi.toml model dtc vco phases --corner
  tt,ss_hot,ff_cold`, the model bench with that level, on this machine's 8 cores with about two
  more cores' worth of other work beside it) the model bench's block runs still took 25.9 / 22.0
  / 26.0 minutes (tt / ss_hot / ff_cold), and the vco benches, which waited behind the model's
  runs, were still running after 27.6 minutes of their 30; the run was stopped there. The DTC
  benches' four long code runs had taken their slots before the model bench's runs began to
  wait, and the machine's throughput, not the order, bounds a bench that holds a fifth of the
  first wave's work: the model bench's 31 to 36 ngspice CPU-minutes a corner is what has to
  come down (signoff/pending bench_budgets).
- Not run: a whole CI run with the fix alone before the closing one; the closing clean-clone CI
  run gives the bench's figures (README).

## Every run in the queue at once (tried and taken back)

- What was tried: every run of the model bench joining the machine's queue of ngspice slots as
  soon as its inputs are known: the 16 tuning curves at once (benches/vco.py tuning_curves, four
  threads before, which also serves the vco bench), a pool of 24 threads for the block functions
  (four before: the small runs of the pump, PFD, hold, reference and DTC noise waited for a
  thread behind the DTC's codes and the curves), each VCO noise point's five .noise runs at once
  (one at a time before) and all nine mismatch dies at once (three before). The slots still
  bound what runs (no more ngspice runs at once than there are cores).
- Why: in the clean-clone CI run of commit 5666641 on this machine (SIGNOFF PASS, 73.2 minutes)
  the model bench at tt took 24.8 minutes of its 30, its block runs 21.9 of them for 31.8
  ngspice CPU-minutes; its 16 curves (5.8 CPU-minutes) ended 14.2 minutes in, and the VCO noise
  runs, which wait for them, 7.7 minutes later. A later CI run of the same commit
  ended with exit 1 after 5 614 s, with 452 CPU-minutes (this machine's: 445 in 73.2
  minutes); its output's tail did not say which check failed.
- Run: the first wave of a CI run, `signoff sim signoff/rudi.toml vco model dtc phases --corner
  tt,ss_hot,ff_cold --out build/wave1` (8 at once, nothing else on the machine), against the
  CI run above:
  | bench | CI run of 5666641 (minutes) | all at once (minutes) |
  |---|---|---|
  | model tt / ss_hot / ff_cold | 24.84 / 23.85 / 23.65 | 24.46 / 25.68 / 24.49 |
  | model's block runs tt / ff_cold | 21.9 / not read | 22.1 / 21.9 |
  | vco tt / ss_hot / ff_cold | 15.1 / 15.6 / 14.6 | 15.4 / 15.0 / 15.3 |
  | dtc tt | 11.5 | over 17 (its code runs got their slots 6.5 to 8.7 minutes in, behind the curves) |
  The model's figures were the same (gain_error_pct 0.2518 / 0.2054 / 0.4920 %); its ngspice
  CPU 34.74 / 32.13 / 35.83 minutes. The run was stopped when the model benches ended.
- Why it gave nothing: the first wave is some 155 CPU-minutes (vco 3 x 6.4, model 3 x 36, dtc
  2 x 14) on 8 cores, so its benches end near 19 minutes whatever the order; with the curves
  first the DTC's long code runs (5.6 to 6.1 CPU-minutes each) took their slots late and then
  held six of the eight at once. The model bench's CPU is what has to come down, as above.
  Taken back; the diff is not kept in the tree.
