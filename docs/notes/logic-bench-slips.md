# Four slips of the calibration and the lock detector that the logic bench did not catch

## Failure
Four slips in the RTL each passed the whole logic bench (tests/cocotb/cases.py, every run with the
RTL and the Python mirror compared at every edge). Each was planted alone in a copy of commit
442a6c4, and the whole bench was run on it (`SIGNOFF_DIR= python3 benches/logic.py --workers 4`,
345 runs):

| slip (planted in the RTL alone, the mirror unchanged) | failures |
|---|---|
| rtl/rudi_bal.sv: a CTRL write's clear of cal_end ignored | 0 |
| rtl/rudi_ctrl.sv: bal's enable without `lock` (bal stepped in CAL while lock is 0) | 0 |
| rtl/rudi_lock.sv: the stuck run taken at 4 x run_max cycles instead of 8 x | 6 (lol_phase_jump, early_stuck, lock_point_10ps) |
| rtl/rudi_lock.sv: the bad-window count not cleared by a good window | 0 |

tests/test_cal_bound.py already catches all four as Icarus replays against the mirror. The bench
did not catch three of them because none of its runs took the path: no run restarts after
cal_end is set, loses lock inside a calibration's stay, or runs a loss count above 1.

## Fix
Three cases in the bench, each run at the three parameter files:
- **cal_lock_loss**: early stuck at 0 from cycle 3500, then the reference 3 ns earlier at cycle
  3800, inside the stay. Lock is 0 for some 256 cycles in CAL. The judge asks for lol after the
  jump, the same bal in every sample while lock is 0, lock again, and bal stepping on after it.
- **cal_end_restart**: early stuck at 0 until bal reaches 63 and cal_end is set (cycle 6030 to
  6224 by parameter file), then a CTRL write at 6600. Every address is read two edges before the
  write and two edges after it. STATUS[14] must read 1 before and 0 after.
- **lock_lone_bad_windows**: LOCK's loss count 2, then a cold start. In lock, the reference is
  moved 2 ns earlier at cycles 2000 and 2600, which gives one bad window each. Lock must hold,
  with no lol. Reference jumps now come from the case's `jump` and from its args' `jumps` list.

Each new case passes on the design. The bench on that tree gave failures 0 and listed_misses 25
of 354 runs. With the new cases copied into the planted copies and run alone (`RUDI_CASES=...`),
each slip fails its case at all three parameter files, and the RTL and the mirror differ there:
- the clear: cal_end_restart, at reference edge 6603;
- bal's enable: cal_lock_loss, at edge 3886 or 3887;
- the bad count: lock_lone_bad_windows, at edge 2017 at tt and 2658 at ss_hot and ff_cold.

tests/test_ctrl_cases.py holds known answers for the three judges on mirror runs, and a doctored
record or read for each that must fail.
