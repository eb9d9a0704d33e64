# pfd: early's threshold and the PFD's offset under per-fin mismatch

**Not adopted.** Adopted in commit da1ddd6 with the bias cell and the self-balanced pump, its
element's pmos cut to 2 fins for the loop bench's stop at ff_cold (docs/notes/pfd-ff-cold-step.md),
and taken back out in commit b8c956a: circuits/pfd.sp is the PFD before (91 fins), and the resized
PFD is the study patch docs/studies/pfd-per-fin.patch (against commit 3171822). Why: it moves
early's threshold to -0.37 ps at every corner (-0.78 / -1.20 / -0.37 ps at tt / ss_hot / ff_cold
with the PFD before), and the loop model's LMS trim at the fractions of two codes ends its word
0.03 to 0.76 % from the local slope's gain depending on where early's threshold sits against the
lock point (model, noise off as the rows run, on the ss_hot parameter file of `signoff sim
signoff/rudi.toml model --corner ss_hot` at commit 1632ee2 with the pump's trim out of the Plant,
15 + 128/256 from -5 %: 0.527 % at the threshold -0.374 ps, 0.300 at -0.6 and -0.8 ps, 0.090 at
-1.0, 0.025 at -1.2, 0.194 at -1.6, 0.510 at +0.2 ps; 14 + 128/256 0.216 to 0.763 %; a study
script on rows.trim_run, not committed): with it bench model's dtc_gain_error at ss_hot read
0.5265 % against the specification's 0.5 %, a row met before (0.2826 % with the PFD before's
pulse and threshold in the same file). The trim's sensitivity is the logic's to mend (signoff/
pending lms_two_code_fractions); until then the PFD before stands. The paragraphs below are the
note of the work as it was run while the PFD was a study patch.

- What broke: with the specification's mismatch as the project reads it (20 mV sigma a fin,
  sigma 20 mV / sqrt(fins) an instance: benches/mismatch.py, its module text), the 1 to 3 fin lvt
  gates of the PFD and its early detector moved early's threshold and the PFD's own up/down
  offset (up width - dn width at zero phase error) by more than the lock calibration wants to
  spend on them. The calibration steps the pump's up/down balance (about +-16 % of the pump
  current, about +-5 to 6 ps of lock point with 30 to 40 ps pulses) to bring the lock point
  to early's threshold; the PFD's share of that offset has to stay well inside the reach.
- Seen (bench `mismatch`, `signoff sim signoff/rudi.toml mismatch --corner tt`, schematic, 8
  seeds; sigma = the rms of seed - nominal die, worst = the largest |seed - nominal|; the design
  of commit bd59a5f, 91 fins; `--corner ss_hot`, `--corner ff_cold` alike):

  | corner | early threshold sigma / worst ps | PFD offset sigma / worst ps | threshold - offset sigma / worst ps | bench CPU min |
  |---|---|---|---|---|
  | tt | 1.46 / 2.41 (seed 4) | 0.99 / 1.43 (seed 4) | 1.27 / 2.24 (seed 3) | 5.24 |
  | ss_hot | 1.77 / 2.88 (seed 7) | 1.39 / 1.95 (seed 3) | 1.75 / 3.41 (seed 3) | 6.14 |
  | ff_cold | 1.01 / 1.90 (seed 7) | 0.74 / 1.02 (seed 3) | 0.90 / 1.71 (seed 7) | 6.39 |

  The threshold - offset column is early's threshold against the advance where up and dn are
  equally wide: what early - lock is with a matched pump (the bench's early - lock also carries
  the present pump's up/down mismatch of up to 40 %, docs/notes/mismatch-pump-lock.md).
- Cause: every gate on the two paths is 1 to 3 fins (10 to 20 mV sigma). Which of them count
  (the seeds' largest draws against the runs below): the clock input mn2 (seed 4: xd.mn2 and
  xu.mp4 among its largest draws; a delay before qi moves early's threshold and the lock point
  together, so it cancels in threshold - offset), the qi inverter mp4/mn4, the element's
  devices (seed 7, whose largest draws in the element are my1n and my2n: -2.41 ps), and for the
  offset the pulse's falling path (mn1, mp3, mn4) and the transmission gate.
- Attempts (all at tt unless named, `signoff sim signoff/rudi.toml mismatch --corner C --out
  build/NAME`, each a study of circuits/pfd.sp; the bench reads each threshold to about
  +-0.24 ps, the width of its last bracket, so a seed's threshold moves in steps of 0.48 ps):
  1. A: the element 6 fins a device, the latch 2, the flop's mn1/mp3 4, mn3 6, mp4/mn4 6, the
     outputs 4, mi3 3, the clock pin mn2 3 and mp1 1 (the pin's 4 gate fins kept): threshold
     0.71 / 1.45 ps (seed 7), offset 0.44 / 0.65 ps, CPU 4.21 min.
  2. B: the element 8, mn1/mp3 6, mn3 8, mp4/mn4 8, the outputs 6, mi3 4 (pin as A): 0.60 / 0.97,
     0.42 / 0.64 ps (seed 4, whose largest draw on the offset is xd.mn2 at 3 fins), 5.12 min.
  3. C: B with mn2 4 fins (the pin 5 gate fins): 0.54 / 0.97, 0.38 / 0.56 ps, 5.60 min.
  4. D: B with mp4/mn4 and mn3 10, mn1/mp3 and the outputs 8, mi3 5: 0.67 / 1.00, 0.41 / 0.67
     ps: no better than B (the clock pin's mn2 and the element, not the later stages, set it).
  5. E: B with mn2 6 fins (the pin 7 gate fins): 0.54 / 0.98, 0.35 / 0.55 ps, but the pin's
     rising edges 4.09 ps (ref) and 3.46 ps (fb) against 3.57 and 2.83 ps into pfd_in_load (the
     load the DTC's and the reference's benches give): not taken.
  6. C at ss_hot: threshold 0.77 / 1.45 ps, offset 0.53 / 0.79 ps, over both aims (0.75 and
     0.5 ps); at ff_cold 0.37 / 0.94 and 0.28 / 0.39 ps.
  7. F (ss_hot): C with the latch 4 fins, the reset NAND's pmos 2 and its first two inverters 2:
     threshold 0.88 / 1.45, offset 0.51 / 0.80 ps: the latch and the reset are not what moves
     them (seed 7 stayed at -1.44 ps).
  8. G (ss_hot): C with the element 12 fins a device and mp4/mn4 10: threshold 0.69 / 1.45,
     offset 0.53 / 0.78 ps (seed 7 stayed at -1.44 ps; CPU 6.01 min).
  9. Each device's share, measured (a study script on the bench's own decks and readers, not a
     bench: the nominal die at ss_hot with one device's delvtrand at +30 mV, run 0's six
     advances, the PFD offset from the same line fit; the threshold from the bench's two-run
     search, so to 0.48 ps), in ps a mV on C's sizes: PFD offset: mn2 +0.025, mp4 +0.022, mn4
     -0.021, mn1 -0.022, mp3 -0.014, mn3 +0.004; mp1, the transmission gate, mp5, mdq, the reset
     NAND and the element 0.002 or less. Times each instance's sigma (20 mV / sqrt(fins)) that is
     0.25 (mn2), 0.15 (mp4), 0.15 (mn4), 0.18 (mn1), 0.12 (mp3) and 0.03 ps (mn3) a half, 0.55 ps for up against dn: the
     measured 0.53. Early's threshold (on the sizes of attempt 11): my1n -0.032, my2n -0.016,
     my1p 0.000, xu.mp4 +0.016 ps a mV. The clock pin and the nodes y (after mn2) and x (after
     mn1) set both figures: their edges meet the next gate's threshold slowly.
  10. H (ss_hot): C with the falling path sharpened (mi3 8 fins and mi2 2, so that rst's edge is
     fast into the two mn1; mn1 and mp3 10) and mn4 4 (a lighter y): mn1's share fell to 0.12
     and mp3's to 0.06 ps, but mn4's rose to 0.25 ps (0.025 ps a mV at 4 fins), and the bench
     stopped on its lock fit (a cycle's charge 0.083 fC off the line, its limit 0.08 fC).
  11. I: H with mn4 8 again: shares mn2 0.24, mp4 0.15, mn4 0.13, mn1 0.12, mp3 0.06 ps a half
     (study 9's script), 0.48 ps for up against dn at ss_hot by their sum.
  12. J (ss_hot): I with the element's nmos 16 fins and its pmos 6: threshold 0.67 / 1.45 ps, but
     the offset 0.57 / 1.13 ps (seed 4 +1.21 ps): the element's nmos load upi and dni
     differently once it has decided (the winner's output falls through its input gate's
     gate-drain capacitance), so a larger element moves the widths near the threshold, where
     the offset's line is fitted. Not taken.
- Fix: the sizes of attempt 3 (C), 229 fins on the same 49 devices (91 before): the clock pin mn2
  4 fins and mp1 1 (the pin's charge an edge below the design before's), mn3, mp4 and mn4 8,
  mn1, mp3 and the outputs 6, the element 8 a device, the latch 2, the reset's last inverter 4;
  mdq and the rest of the reset as before (circuits/pfd.sp, its header). Bench `mismatch`
  (`signoff sim signoff/rudi.toml mismatch --corner C --out build/mm_C_new` for corner C, this design,
  schematic):

  | corner | early threshold sigma / worst ps | PFD offset sigma / worst ps | threshold - offset sigma / worst ps | bench CPU min |
  |---|---|---|---|---|
  | tt | 0.54 / 0.97 (seed 7) | 0.38 / 0.56 (seed 6) | 0.50 / 0.82 (seed 7) | 5.38 |
  | ss_hot | 0.77 / 1.45 (seed 7) | 0.53 / 0.79 (seed 1) | 0.73 / 1.40 (seed 7) | 5.25 |
  | ff_cold | 0.37 / 0.94 (seed 7) | 0.28 / 0.39 (seed 2) | 0.37 / 0.77 (seed 7) | 5.08 |

  The aims (threshold at most 0.75 ps, offset at most 0.5 ps) are met at tt and ff_cold and
  missed at ss_hot by 0.02 and 0.03 ps; the worst threshold - offset, 1.40 ps, is about a
  quarter of the balance trim's reach. Bench `blocks` (`signoff sim signoff/rudi.toml blocks
  --corner C`, every row met at each corner): pfd_pulse_ps 34.67 / 45.71 / 27.69 ps
  (pfd_min_pulse_ps 34.56 / 45.55 / 27.59; 39.9 / 53.4 / 31.4 before), pfd_q0_fc +0.030 /
  +0.040 / +0.069 fC (-0.022 / +0.012 / +0.035 before), pfd_lock_ps -0.67 / -0.94 / -1.22 ps,
  early_threshold_ps -0.37 / -0.37 / -0.37, early_minus_lock_ps -1.03 / -1.32 / -1.59 ps,
  pfd_skew_ps 2.03 / 2.76 / 1.57 ps, tt / ss_hot / ff_cold; before: at tt (the same bench on the
  design before, run beside these) pfd_lock_ps +0.31, early_threshold_ps -0.78,
  early_minus_lock_ps -0.48, pfd_skew_ps 3.69 ps, and -1.74 / -0.77 ps of early - lock at ss_hot
  / ff_cold (the header before). The blocks bench's ngspice CPU: 5.36 / 5.70 / 5.52 min (5.26 at
  tt before). The shorter pulse comes from the
  stronger falling path and outputs; the zero-error charge grew as the 6-fin outputs switch the
  pump's steering gates faster, which moved the lock point by 0.4 to 0.8 ps and early - lock
  with it (mdq not trimmed again: the lock calibration takes it out).
- Still open: the ss_hot aims, by mn2 (the clock pin) and the slow edges of y and x. What study 9
  says would help: a larger mn2 (attempt 5, mn2 6, bought 0.03 ps of offset at tt for a 0.5 to
  0.6 ps slower pin edge), a faster y (mn3 larger, a lighter qi inverter with a buffer after it),
  and keeping the element small (attempt 12). The mismatch bench's threshold reads to 0.48 ps
  steps (two search runs a die), which is near the spread now measured: a third run a die would
  read to 0.1 ps for about +50 % of the early runs' CPU; not made.
- Input loads (a study deck, not a bench: ref from the reference receiver ref_rx of
  benches/drivers.sp, fb from a 3-fin rvt inverter as the DTC's output stage mop/mon, each pin
  with its {cwire}; beside them the same drivers into pfd_in_load; tt): the charge an edge into
  the pin and its rising edge (20-80 %). The study deck and the script of study 9 were run from
  a scratch folder and are not kept in the tree:

  | PFD | ref charge fC | ref rise ps | fb charge fC | fb rise ps |
  |---|---|---|---|---|
  | before (mp1 2, mn2 2) | 0.204 | 3.48 | 0.204 | 2.75 |
  | B (mp1 1, mn2 3) | 0.162 | 3.53 | 0.163 | 2.78 |
  | C (mp1 1, mn2 4) | 0.166 | 3.71 | 0.168 | 2.99 |
  | E (mp1 1, mn2 6) | 0.176 | 4.09 | 0.177 | 3.46 |
  | pfd_in_load (2 + 2 fins) | 0.257 | 3.57 | 0.257 | 2.83 |

