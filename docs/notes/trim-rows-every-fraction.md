# Model rows: the fractional spur and the DTC gain error over every fraction

All figures here are from the model: the logic's Python mirror (model/ctrl.py) on the loop
model's Plant, noise off, with the committed parameter files model/params/CORNER.json (from the
schematic block runs of the CI run those files name). They were made with the code of commit
b6b53b5 by calling model/rows.py directly:
`python3 -c "import json; from model import rows; r = rows.trim_rows(json.load(open('model/params/CORNER.json')))"`.

**Seen.** The trim rows ran six fractions (12+1, 12+128, 14+3, 14+96, 15+255 and 13+64 /256),
none of them near 1/2 but 128. At ss_hot, 12 + 127/256 from a GAIN word 5 % high ended 0.556 %
off (against the end-point LSB's gain) and 12 + 129/256 gave -42.0 dBc, and neither was in the
set.

**What was built** (model/rows.py; the bench prints it):
- A static screen (trim_screen) of all 1020 fractional N from 3.0 to 4.0 GHz (nint 12 to 15,
  frac 1 to 255), with no loop run: every code's measured delay (INL included), the residues
  of the accumulator from every start phase (gcd(frac, 256) of them), the codes at the ideal
  GAIN word and at the local-slope gain, the error of each fb edge against an even grid, its
  tones (all on multiples of fref / 256) through the sampled loop's |L / (1 + L)| to the output
  as phase. It gives a spur estimate and the local slope's pull on the gain (the gain from a fit
  of delay against code over the codes used, against the end-point LSB's). It takes 2.4 to 4 s
  of CPU a corner.
- Trim runs of fixed points, near an integer (12+1, 12+2, 15+254, 15+255) and near 1/2 (12+127,
  12+128, 12+129), plus the screen's 4 worst by spur estimate and its worst by the slope's pull.
  Each runs from both gain starts (+5 and -5 %), so 12 points and 24 runs.
- The gain error is taken at trim_done (the word at the reference edge that first shows it) and
  over the record (the mean of its last 1024 cycles). Each is taken against two references: the
  local-slope gain of the codes the record uses (the row's, GAIN_REFERENCE) and the end-point
  LSB's. The row takes the worse of the two moments. The bench prints gain_error_endpoint_pct
  beside it; no row reads that figure.

**The screen against the trim runs.** Where the trim's gain settles on the local slope, the
screen's spur matches the trim run's: at ss_hot 15+87 -39.53 against -39.53 dBc, 15+123 -39.98
against -40.18, 15+82 -40.07 against -40.01, 14+189 -40.34 against -39.93. The worst spurs of
every corner come from the 8-bit code's rounding, not from the INL: with the DTC made linear, the
same fractions still read -40.3 (ss_hot 15+87), -41.9 (tt 15+185) and -44.8 dBc (ff_cold
14+233). Near an integer and near 1/2 the trim runs read up to 9 dB above the screen, because
there the trimmed gain is off the local slope.

**Rows over the 24 runs** (spur_dbc, and gain_error_pct against the local slope; the end-point
figure in brackets):

| corner | spur_dbc (worst) | gain_error_pct (worst) | runs over 0.5 % (local) |
|---|---|---|---|
| tt | -40.28 (15+185, +5 %) | 0.870 (12+1, -5 %, at trim_done) [0.900] | 3 of 24 |
| ss_hot | -39.53 (15+87, +5 %) | 1.447 (15+255, +5 %, at trim_done) [1.230, 15+82] | 15 of 24 |
| ff_cold | -45.31 (14+233, +5 %) | 0.911 (12+1, -5 %, at trim_done) [0.931] | 4 of 24 |

The spur row is met at every corner (its worst is 4.5 dB inside -35 dBc at ss_hot). The gain
row is missed at every corner. The old six points gave 0.240 % at tt.

The bench itself at tt, on its own block runs of this commit
(`signoff sim signoff/rudi.toml model --corner tt`, commit b6b53b5, run under `taskset -c 6,7`,
19.2 minutes): spur_dbc -40.185 (15+185 from -5 %), gain_error_pct 0.8713 (12+1 from -5 %, row
dtc_gain_error missed), gain_error_endpoint_pct 0.9007, screen_spur_dbc -41.263, trim_cpu_s 74.1,
python_cpu_minutes 2.12 (the machine's load average was 9 to 12).

**Causes, as far as they were measured.**
1. trim_done comes with the gain still off. At the trim_done edge the word is up to 1.45 % off
   (ss_hot 15+255 from +5 %), and it reaches the local slope within 0.1 % over the 4096 cycles
   after it: ss_hot 15+87 goes from 0.77 % to 0.02 %, and 15+82 from 1.02 % to 0.20 %. Over the
   record alone the worst case is 0.596 % (ss_hot 12+128), then 0.591 % (ss_hot 12+2). At tt and
   ff_cold every case is within 0.40 % over the record. So most of the misses are the trim_done
   flag, not the gain that the trim reaches.
2. At 1/2 the two codes do not fix the gain. At ss_hot 12+128 uses codes 16 and 79, and every
   gain from 125.6 to 127.2 codes a period gives the same two codes, so the trim ends anywhere
   inside a band of about +-0.6 %. There it ended at 127.06 against the local slope's 126.35
   (0.56 %) and the end-point LSB's 126.64 (0.33 %). The spur is the same for all of them
   (-99 dBc at fref / 2).
3. The references differ. Over the codes a fraction uses, the DTC's slope is steeper than the
   end-point LSB: by 0.02 to 0.07 % at tt and ff_cold and up to 0.22 % at ss_hot (near an
   integer at nint 15), and by 0.19 to 0.37 % at the two-code fractions k/2.

**Fix.** Not made here: the misses stay misses. A trim_done that waits for the fine LMS to
settle would take most of them. The LMS and its trim_done belong to the logic (rtl/rudi_lms.sv
and its mirror), which was not changed.

**Cost** (CPU of trim_rows in one process, the machine loaded): the six-point set took 28.4 s at
tt (39.5 s under heavier load). The new set takes 62.5 s (81.2 s). It adds 34 to 42 s a corner,
which is 0.6 to 0.7 CPU-minutes, about 2 CPU-minutes a CI over the three corners. A record of
3200 cycles in place of 4096 (the least that resolves the 400 kHz band's flat-top lobe is 3125)
would save about 11 %. It moved the worst spur by 0.08 dB and left the trim_done figure
unchanged. But it moved single cases by up to 0.10 % of gain over the record (ss_hot 12+1 from
+5 %: 0.161 to 0.258 %) and 3 dB of spur (ss_hot 15+255 from -5 %), so the record stays 4096
cycles.
