# Loop bench: a macro pass that stops on 'timestep too small' is run once more at 2.5 ps

- Failure: in the clean-clone CI run of commit 4c4b9bc (the PFD resized for per-fin mismatch,
  circuits/pfd.sp), bench loop at ff_cold stopped in pass 1: "doAnalyses: TRAN: Timestep too
  small; time = 1.43276e-09, timestep = 3.75e-24: cause unrecorded" at the 3 ps maximum step,
  so the loop rows had no figure at ff_cold and the run could not sign off. tt and ss_hot ran on.
- Reading: the same pass-1 deck, cut to 6 ns, run alone in a copy of the run folder with its
  .spiceinit and the compiled logic, stopped at the same 1.43276 ns at 3 ps and ran to its end at
  2.5 ps. The cause inside the step control was not found (as for the 4 and 5 ps steps of
  docs/notes/loop-large-step.md: no node to blame is recorded).
- Fix: benches/loop.py run_pass runs a pass that stops with 'timestep too small' once more at
  PASS_STEP_RETRY = 2.5 ps, as NAME_fine writing the same data file, and prints NAME_max_step;
  any other failure, or a second stop, still fails the bench (the VCO kick deck's rerun,
  docs/notes/vco-kick-step.md, is the same rule). The step-count guard follows the step. A
  rerun of pass 2 costs about 1.2 times a pass at 3 ps on top of the failed part, against the
  bench's 50 minutes. Tests: tests/test_loop_pass_rerun.py.
- Result with the resized PFD (`signoff sim signoff/rudi.toml loop --corner ff_cold`, commit
  47e9f36): pass 1 stopped at 3 ps and ran through at 2.5 ps (pass1_max_step = 2.5p, 15 379 time
  points, 3.58236 GHz), but pass 2 stopped at 20.474 ns at 3 ps and again at 23.833 ns at 2.5 ps,
  so the bench failed. The resized PFD was taken back out of the product for it
  (docs/notes/pfd-mismatch.md); with the PFD before, the loop bench ran its passes at 3 ps at the
  three corners in the CI run after commit bd59a5f. The rerun stays: it costs nothing where a
  pass runs through, and it is the same rule as the VCO kick deck's.
