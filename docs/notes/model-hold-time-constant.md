# Model: the hold approach was twice as slow as its time constant

Seen: in the loop model (model/loop.py), hold = 1 drove vctrl to the hold level through a
conductance G = (C1 + C2) / tau. With tau = 0.19 us (the cp.sp header's settling of 0.57 us to
10 mV at tt) the model's error to the hold level was 2.2 times the expected exp(-t / tau) at
3 tau (tests/test_model_loop.py, test_hold_first_order).

Cause: G works on vctrl, and C1 (48.7 pF, most of the filter's charge) hangs behind R1
(3.82 kohm). The slow mode's time constant is about C1 (R1 + 1 / G) + C2 / G, not
(C1 + C2) / G; with G = (C1 + C2) / tau the R1 C1 term (0.19 us by itself) adds a second tau.
The measured 0.57 us is itself about 3 R1 C1: the hold stack is a follower far stronger than R1.

Fix: hold_conductance() in model/loop.py solves the filter's characteristic polynomial for the
G whose slower eigenvalue is -1 / tau; for tau at or below R1 C1 (no finite G is slow enough to
match, as at tt) it takes G = 100 / R1, within 1 % of R1 C1. The parameter file's hold.tau_s
comes from blocks.hold_settle when the bench has it. Tests: test_hold_first_order (two taus
above R1 C1, the error ratio between two times within 2 %), and
test_hold_faster_than_the_filter_is_the_filter.
