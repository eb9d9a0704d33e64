# Logic bench: every case at three parameter files, the start-sensitive ones over start phases

**Seen.** The logic bench ran each case once, at model/params/tt.json, with one noise seed and
one write timing; the trimmed gain near an integer was known to hang on the start's phase
(docs/notes/logic-lms-start-phase.md). It now runs every case at tt.json, ss_hot.json and
ff_cold.json, and the cold starts, the rate change and the two LMS cases at write offsets 0 to 3
and Plant seeds 1 to 3 at each: 237 runs, 1 458 624 reference cycles (benches/logic.py, the run
list of tests/cocotb/cases.py expand_runs). The offset starts the case's whole schedule (every
write, and the jump) that many reference edges after reset, with the run that much longer and
its criterion counted from there, so the criterion is the same at every offset; it moves where
the free-running VCO's phase and the reference's noise stand when the start comes, and so the
residue pattern that the trim sees. Moving all the writes together was taken over changing
their spacing: it moves the start phase of every case that sweeps, the rate change's second
write with its first.

On the logic of commit 9623dd8 (the bench of commit 0907cc7: `signoff sim signoff/rudi.toml
logic`, and `python3 benches/logic.py` with the same lines; RTL in Icarus with the mirror beside
it, model, not schematic) 34 of the 237 runs missed; the RTL and the mirror gave the same outputs
at every edge of every run, so every miss is the logic's own (both sides):
- cold_start_4p0 (15 + 255/256): at tt 3 of 12 (gain +0.75, +0.59, +0.61 % at offsets 1 and 2),
  at ss_hot 6 of 12 (-0.66 % at offset 0 seed 1, then +0.85, +0.81, +0.72, +1.06, -0.56 %), at
  ff_cold 4 of 12 (-0.51, +0.79, +0.72, +0.78 %).
- cold_start_3p0 (12 + 4/256): at ss_hot 3 of 12 (-0.63, -0.64, -0.66 %).
- lms_gain_10pct_low and _high (14 + 96/256 from a word 10 % off): at tt 2 and 3 of 12
  (-0.55 to -0.58 %, all at seed 1, offsets 1 to 3).
- rate_change: at ss_hot all 12: relock 5.232 to 5.744 us after the write against 5 us (at tt
  3.70 to 4.72 us, at ff_cold 3.18 to 3.44 us); the gain word also missed 0.5 % in two of them
  (-0.68, -0.66 %).
- ref_out_of_range_high (370 MHz, N = 16 + 255/256): at ff_cold the search never raised
  search_fail: it settled on band 2 and locked.
The per-run lines and the list of misses are in the bench's output.

After the merge of main's commit 4519d7f (the register crossing by request and acknowledge,
the band search's end-band test, the refused writes, the relock's pull-in, four new cases: 249
runs, 1 475 424 reference cycles), the bench of commit 6601f7e (`signoff sim signoff/rudi.toml
logic`, 4.0 minutes, 953 CPU-seconds) missed 10, every one on the gain word, the RTL and the
mirror again equal at every edge: cold_start_4p0 at tt (offset, seed 1,3 +0.67 %; 2,3 +0.64;
3,2 -0.55), at ss_hot (1,1: +0.38 %, but trim_done never rose) and at ff_cold (3,3 -0.91);
cold_start_3p0 at ss_hot (2,3 -0.52; 3,3 -0.51); cold_start_3p6 at ss_hot (0,1 -0.53);
rate_change at ss_hot (2,1 and 2,2, -0.54 %, relock 4.46 us). The rate change's relock and the
out-of-range reference now pass at every run.

**Cause.** The gain misses are the trim's dependence on the start phase
(docs/notes/logic-lms-start-phase.md), now sampled over 12 starts a case and file rather than
one. The rate change at ss_hot and the out-of-range reference at ff_cold had never been run on
those files. Neither is found here.

**Fix.** Not made with the bench's widened runs (the logic and its mirror were not changed in
that commit); the bench lists
the misses so that the fixes are judged on every run.

**Cost.** Measured on this machine, shared with other runs (load average 9 to 12 on 8 cores),
CPU from the processes' own clocks. Before (commit 9623dd8, 13 cases, one file): 1.84 minutes,
112.6 CPU-seconds, of which 75 s in the cocotb runs (the RTL and its Plant), about 35 s in the mirror's own runs around a second Plant, 5 s in
cocotb rewriting the assertions of every module imported (scipy and numpy included) through
pytest, and under 0.1 s in the Icarus compiles. A 5 000-cycle cold start (20 156 edges) in one
cocotb process of the new bench: 3.3 to 3.5 s in all; the Plant and the run's loop 1.4 to 2.4
s, the mirror beside the RTL 0.6 s (its clock 0.23 s, the rest its output word), the RTL through
cocotb without the Plant 0.47 s, of which the wait alone 0.09 s. So the Plant is most of it,
then the mirror, then cocotb and Icarus together (about 23 us an edge). What was done: one
Icarus build for every run; a pool of simulator processes on it that claim runs, longest first,
from one list; each run's mirror beside the RTL on the same edges (no second Plant, and a
comparison at every edge in place of the summary at the end); one command word and one output
word an edge through the simulator's handles (cocotb's own write waits for a ReadWrite phase,
one more callback an edge); plant.apply() only when a control changed; cocotb's assertion
rewriting and numpy's thread pool off in the workers. The widened bench, all 237 runs: `signoff sim signoff/rudi.toml
logic` with its default 4 processes at 8 cores, 4.74 minutes and 992 CPU-seconds (load average
5 to 8); `taskset -c 0,1 python3 benches/logic.py` (1 process), 16.1 minutes and 943
CPU-seconds, past the bench's 10 minutes; with 2 processes at 8 cores (a quarter of the cores)
11.5 minutes and 1 090 CPU-seconds (load 9 to 11), and an earlier try of 4 processes at load 11
to 12 was stopped by signoff at the 10 minutes with 208 runs done: the bench needs about two
free cores to end inside its limit. The planted LMS sign fault's rerun: 204 CPU-seconds, 1.7
minutes with 2 processes (223 of 237 runs missed). A run where the RTL and the mirror differ stops at the first difference (a miss either
way; --run-on runs it to its end): with the planted LMS sign fault (tests/faults/logic_lms_sign.patch)
the 12 runs of cold_start_4p0 at tt stopped at reference edges 870 to 873 and took 12 CPU-seconds
in place of about 40. A bit-exact change in the Plant, since applied to model/loop.py (it recomputed the phase
integral of a step it had just computed; now next_event hands the integral to _advance), takes
31 % of the phase integrals away and a mirror run from 1.65 to 1.27 CPU-seconds, with every edge
the same (records with equal hashes on the mirror's runs listed in the study's text: cold_start_3p0
and ref_out_of_range_low at the three parameter files, lol_phase_jump, rate_change, open_loop and
integer_mode at tt).

**The Plant written out** (model/loop.py at commit c710c66: next_event on local names, each band's
phase integrals built once; the same floating-point operations in the same order). The 42 mirror
runs of docs/studies/plant_records_hash.py (7 cases x 3 parameter files x 2 seed/offset pairs)
gave equal hashes of every request, edge, snapshot and summary, 330 639 edges, largest difference
0 s; the Plant's instructions a 5 000-cycle cold start 3 323 M -> 1 532 M (callgrind), the whole
mirror run 1.38 -> 0.91 CPU-seconds (least of 6). The bench with one process (`python3
benches/logic.py --workers 1`, 249 runs, on two cores of a loaded machine): 14.12 minutes and
846 CPU-seconds before, 11.07 minutes and 662 CPU-seconds after, the same 249 case lines. Still
past the bench's 10 minutes on one core: the mirror (about 0.6 CPU-s a cold start) and cocotb
with Icarus (about 0.5) are most of what is left; on this machine's 8 cores the bench runs 4
processes (default_workers) and ends in about 4 minutes.

## Every core (after the CI run of 5666641)

- Seen: in the clean-clone CI run of commit 5666641 on this machine's 8 cores the logic bench,
  with half of them (4 processes), took 7.7 minutes of its 10, beside the three loop benches,
  the flow, the phases and the power bench. A machine with fewer cores would have given it
  fewer processes for the same 15 CPU-minutes of runs (3 on 6 cores).
- Change: benches/logic.py default_workers takes every core the process may use (at least 1, at
  most the runs). The processes run no ngspice and add no CPU; the loop benches' ngspice runs
  keep their niceness of -5. tests/test_logic_bench.py: test_default_workers_takes_every_core;
  the three cases of test_default_workers that asserted half the cores stay as written, as
  listed misses (test_default_workers_half_the_cores_as_written_before, signoff/pending
  logic_changed_cases).
- Run: `signoff sim signoff/rudi.toml logic --out build/logic8` alone on the machine: 8
  processes, failures 0, listed_misses 12, cases 261, reset_unknown_bits 0, bench_minutes 1.97,
  910 CPU-seconds in the runs (873 in the run of the committed list with 4 processes,
  docs/notes/logic-calibration.md). Its time inside a whole CI run is the closing CI run's.
