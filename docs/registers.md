# RUDI logic: register map

The register block of `rudi_ctrl` (rtl/rudi_regs.sv). Sixteen-bit registers at a four-bit address.
Writes are synchronous to the reference clock: `wr_en`, `addr` and `wdata` are taken at the rising
edge of `clk_ref` (one write a reference cycle). `rdata` is the register at `addr`, combinational.
The start-up and rate-change sequence that uses these registers is in docs/sequence.md.

A write that breaks a rule below is refused (the register keeps its value) or clamped, and sets
the sticky flag `err` (STATUS bit 12) in both cases; writing 1 to STATUS bit 12 clears it.

The words that the fb domain uses (CTRL.frac with RATE: the accumulator's mode, nint and frac;
GAIN; LMS.k) are sent to it by a request and an acknowledge (rtl/rudi_fbcfg.sv, rtl/rudi_xfer.sv,
rtl/CROSSINGS.md). A write is sent at the edge that takes it; a write of the same word while one
is on its way is kept and sent after the acknowledge, so no write is lost and the fb side ends
with the last value written, whether fb runs, runs slowly or is stopped (it takes the word when
it runs). STATUS bit 13 (`pend`) is 1 while a word is on its way or kept; the sequencer waits
for it before the band search and before the lock detector runs (docs/sequence.md). With fb in
lock a word written at reference edge E is used by the fb logic from fb edge E + 3 and the
acknowledge is back at E + 5.

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x0 | CTRL | rw | 0x0012 | [0] run, [1] frac, [2] direct, [3] open, [4] lms_en, [5] band_ovr, [6] icp_ovr, [11:8] band, [13:12] icp |
| 0x1 | RATE | rw | 0x0E60 | [12:8] nint (12..16), [7:0] frac (1/256): N = nint + frac/256, at most 16 |
| 0x2 | GAIN | rw | 0x5000 | write: the DTC gain word loaded into the LMS register; read: the gain word in use |
| 0x3 | LMS | rw | 0x0005 | [3:0] k: an LMS update moves the gain by less than 2^(1-k) code (gears from 2^-(k-3) in the first 2048 cycles of a trim; after trim_done the word is held); [15:4] unused |
| 0x4 | SEQ | rw | 0x0430 | [7:0] bias/hold wait in units of 4 reference cycles, [15:8] search settle (cycles) |
| 0x5 | WIN | rw | 0x0440 | [7:0] count window W (reference cycles), [15:8] search tolerance (counts, at most W/8) |
| 0x6 | LOCK | rw | 0xA00C | [2:0] lock count, [5:3] loss count, [9:6] frequency tolerance (counts), [15:10] early run limit (units of 8 cycles): in lock, a longer run returns the sequencer to CAL |
| 0x7 | STATUS | r, w1c | 0x0080 | [3:0] state, [7:4] band, [8] search_fail, [9] lock, [10] lol, [11] trim_done, [12] err, [13] pend, [14] cal_end (w1c: bits 10 and 12; a 1 elsewhere is refused) |
| 0x8 | COUNT | r | 0x0000 | [9:0] fb edges counted in the last window (band search, or lock detector); a write is refused |
| 0x9 | GPRE | r | 0x5000 | the GAIN register as last written (by a write, or by the logic at a relock); a write is refused |
| 0xA..0xF | - | r | 0x0000 | unused (a write is refused) |

## CTRL

- **run**: 1 starts the sequence, 0 stops it (state IDLE: bias, pump, hold and DTC off). Every
  accepted write of CTRL with run = 1 starts the sequence afresh, and clears the sticky `lol`.
- **frac**: 1 = fractional mode (the DTC on, the accumulator running, the LMS allowed);
  0 = integer mode: `dtc_en` = 0, `n` = nint, `code` = 0, no LMS.
- **direct**: with run, skip the bias wait and the band search: the band comes from CTRL.band, the
  gain from GAIN, the pump code as usual; `cp_en` rises at the 4th rising `clk_ref` edge after the
  edge that takes the write. This is the loop bench's start from preset codes.
- **open**: with run, bias on, pump off (`cp_en` = 0), hold off: vctrl is left on the filter
  (the loop bench's open-loop pass); band from CTRL.band, the DTC on in fractional mode. No
  search and no lock detection. open and direct together are refused.
- **lms_en**: 1 lets the LMS trim the gain word in lock (fractional mode, frac != 0); 0 holds
  the gain word at the value written to GAIN (the override).
- **band_ovr**: 1 takes the band from CTRL.band and skips the search (also at a rate change:
  the loop then stays closed); 0 searches.
- **icp_ovr**: 1 takes the pump-current code from CTRL.icp; 0 takes it from the table
  `ICP_BY_NINT` (a parameter of rudi_ctrl, 2 bits for each nint from 12 to 16). The table holds
  2'd1 for every nint: it is a placeholder until the loop design fills it in from the VCO gain
  that the bands give at each ratio.
- **band**, **icp**: the override values.

## RATE

N = nint + frac/256 from 12 to 16: nint from 12 to 16, and frac = 0 with nint = 16. The divider
spans 12 to 17 so that the accumulator's carry has room at both ends (nint 16 with its carry
divides by 17), and the ratio range is the specification's 12 to 16. A write with nint outside
12..16, or nint = 16 with frac > 0 (N between 16 and 17), is refused. An accepted write in the states
SEARCH, FAIL, ACQ, CAL or TRACK starts the relock path (docs/sequence.md). The reset value is the
first closed loop's rate, 14 + 96/256 (3.59375 GHz at 250 MHz).

## GAIN and LMS

The gain word is the DTC's gain in codes a VCO period, 9 integer and 7 fraction bits
(0 to 511.99; 133.0 is 0x4280). The DTC code for an edge of residue r (0 to 1) is
round(r x gain), saturated to 0..255. The LMS keeps the gain in a 24-bit register with 15
fraction bits; GAIN reads its top 16 bits (taken into the reference domain by two falling
reference edges and a rising-edge output register, rtl/rudi_sync.sv: a read while the LMS runs
is the value of two to three cycles before).
A write to GAIN loads that register (three fb periods later: the request crosses two falling fb
edges, and the rising fb edge after the third takes the word and loads it, rtl/rudi_xfer.sv;
a second GAIN write before the acknowledge loads its word once that is back, and every GAIN
write loads the register, even with the value it holds) and so overrides the LMS's result;
with lms_en = 0 the value stays. At a relock (a RATE write while the loop runs) the logic itself
writes GAIN with the gain word scaled by N_old / N_new, about 50 cycles after the write (GPRE shows
it). The reset value, 160.0, is a middle value: the DTC's gain at the
operating point is about 113 to 176 over the corners (the loop bench's figures), so write GAIN
before a start.

LMS.k sets the step. One update a reference cycle while locked (fractional mode, frac != 0,
lms_en): the gain moves by d = diff 2^-s (floor, in 2^-15 code), up when early is 1, down when it
is 0, diff being the residue's offset from its running mean (time constant 8 cycles) at full
precision, |d| < 2^(1-s) code; s is k but in the parts below. The update at an fb edge uses early
and the residue of the edge two rising fb edges before (both retimed onto the rising fb edge
first, rtl/rudi_lms.sv, which gives the reasons for this form). k = 0 is refused. LMS[15:4] are
unused (they read 0).

A trim runs in these parts, counted in fb edges (reference cycles) from the LMS's arming (TRACK
with lms_en, fractional mode, frac != 0) or from a GAIN write while armed:
- coarse: the first 2048 edges, in gears s = k - 3 + gear (at least 0), gear 0 to 3. At the end
  of each 256-edge window the window's net gain change is compared with the last window's; a
  reversal of its sign, or the second window in a gear, shifts one gear finer, so the coarse
  part reaches s = k within it. Near an integer (frac 1 or 255) the residue's pattern shows in
  early only for some 10 to 20 cycles after the residue wraps, once in 256 cycles: a start 10 %
  off needs the first gears' steps, and their wander needs the later ones;
- fine: then s = k, in 1024-edge windows until trim_done;
- after trim_done: the word is held, at every fraction, until the LMS is disarmed or GAIN is
  written. The dither stops at trim_done, and without it the code round(r G) is the same over
  a step of G; a sign-LMS that went on tracking wandered over that step (0.664 % over the
  record at ss_hot in the model bench's trim rows, against the specification's 0.5 %:
  docs/notes/logic-calibration.md). (Before, the LMS tracked at s = k with the dither on where
  frac[4:0] != 0, and held the word where frac[4:0] = 0.)
- Until trim_done the DTC code is floor(r x gain + u) instead of round(r x gain): u a dither
  uniform over 0 to 2 codes in 1/256 code, nine bits of a 16-bit LFSR that steps nine times an
  fb edge, so that each edge's u is new bits, not correlated with the last edge's u nor with the
  residue. The code's mean then follows the gain word below one code (with a dither added after
  the rounding, at frac = 1/2 the trim wandered over a whole step of round(r G/2), some 1.3 %,
  and ended where the start's residues left it). The loop takes up its mean; from trim_done the
  code is round(r x gain), and the spur row (measured after trim_done) has no dither in it.
  (Before, the LFSR shifted once an edge, u(j+1) = 2 u(j) mod 512 plus one bit, and the dither
  stayed on after trim_done where frac[4:0] != 0.)
The pattern-based offset trim of before (a code offset on the edges that an LFSR bit picked,
stepped to hold early's mean at 1/2 on them) is removed: the pump's balance calibration (below,
and docs/sequence.md, CAL) moves the lock point onto early's threshold instead.
After a relock (the gain word rescaled by N_old / N_new, below) the next trim has no coarse
part: it starts at s = k, with the dither until trim_done. The rescaled word is within the fine
trim's reach, and the coarse part's wander would undo it. A GAIN write or a CTRL write (a fresh
start) brings the coarse part back. docs/notes/logic-lock-false-loss.md has the figures.
trim_done (STATUS[11], the port) is set at the end of the first 1024-edge window after the
coarse part in which the updates' net (sum of d) is at most a quarter of their magnitude (sum
of |d|, act) and act is at least 2^(20 - k) (in 2^-15 code: some 16 updates of a full-scale
residue offset), and the gain register is then loaded with the mean of its 1024 values over
that window; so at the earliest 3072 updating edges (12.3 us) after arming. It stays set until
the LMS is disarmed or GAIN is written. The schedule (the coarse part, the windows) counts the
edges at which the LMS updates alone: a loss of lock or a balance calibration (CAL, from TRACK)
pauses it (before, it counted armed edges, and a calibration inside the coarse part cut the
coarse trim short). The floor stays: without it a window with no update at all (net = act = 0)
passed the test. After a relock, trim_done comes at the earliest 1024 updating edges after
arming. The LMS is armed in TRACK and in CAL (every CAL is entered from TRACK; it keeps its trim
and trim_done there), and updates in TRACK in lock only.
Model figures: docs/notes/logic-lms-start-phase.md (start phases, seeds, fractions, corners,
from before the changes above) and docs/notes/logic-calibration.md.

## Pump balance (the port bal[5:0])

`bal[5:0]` (bal5 the MSB) goes to the charge pump's up/down balance trim (circuits/cp.sp, the
self-balanced pump: segments that add to or take from the up current alone, which the pump's
balance loop does not see): code 32 is no trim (the reset value), 0 about -15.0 %, 63 about
+14.7 % of the up current at the loop's code and 0.375 V, 0.470 % a code on average at every
corner (bench blocks, schematic, docs/notes/blocks-bias-start.md). The steps are not equal:
0.39 % a code near code 0, 0.60 % near 63, 0.26 to 0.33 % at the segments' change-overs
(15 -> 16, 31 -> 32, 47 -> 48), so the loop model takes the measured up-current ratio of every
code (cp.bal_ratio) where a line through the mid code misses codes 0, 16, 32, 48 or 63 by more
than half a step, and the step cp.bal_step otherwise (model/loop.py; bench model measures all
64 codes in its own run, docs/notes/trim-worst-draw.md). More up current moves the lock point
(where the pump's charge a cycle is zero) to fb earlier by about the PFD's reset pulse times the
change: 34.2 / 45.1 / 27.4 ps x 0.47 % = 0.16 / 0.21 / 0.13 ps a code (tt / ss_hot / ff_cold,
bench blocks' pulse, schematic), a reach of about +-4 to +-7 ps from the untrimmed lock point,
against the drawn dies' early - lock of at most 3.20 / 3.80 / 2.92 ps before the calibration
(bench mismatch, 8 seeds, schematic).
The calibration (rtl/rudi_bal.sv, state CAL, entered from TRACK at its 512th and 2048th cycle in
lock and on a long run of early; docs/sequence.md) steps bal by one code a window of at most 128
reference cycles, which ends as soon as its sign is decided: down when early was 1 in more than
64 of them (fb ahead of early's threshold: less up current), up when 0 in more than 64; it stops
at the first window whose sign reverses the last step's (the lock point has crossed the
threshold), at a tie (64 of each), or at 0 or 63 when the next step would leave the range
(STATUS[14] cal_end: the lock point is beyond the trim's reach). A stay takes at most 64 windows
(bal moves one way), 8192 cycles (32.8 us); from the mid code to an end 33 windows (16.9 us);
two windows (at most 256 cycles, 1.0 us) where the lock point is already on the threshold. The
window does not depend on W (register WIN). bal is reset to 32 by rst_n alone (a restart or a
relock keeps the die's trim); it has no register field (it is not written by the host). cal_end
is cleared by a CTRL write (a start; on the edge that takes it, also where a window ends at the
range's end there) or a calibration that ends in range. The pump's sense of bal is the one above (more code, more up current); a pump that
trims the other way must invert the word.

## SEQ, WIN, LOCK

- SEQ[7:0]: the wait with bias on and hold on before the search, in units of 4 cycles
  (reset 48: 193 cycles, 0.77 us). The reset value was set for a hold time constant of about
  0.19 us (the charge pump's header), 4 of which settle vctrl to about 2 % of the step, a band
  search's count resolution. Bench blocks measures the hold's time constant at 0.575 / 0.940 /
  0.332 us (tt / ss_hot / ff_cold; hold.tau_s of model/params, the clean-clone CI run of
  e9f0912), so from a dead supply the reset wait is 0.8 of it at ss_hot and the search counts
  while vctrl still moves: there the model's cold start ends 5 of its 36 targets in a band that
  locks below the loop's 0.25 V (signoff/pending search_vctrl_range). A host can write a longer
  wait before the start. SEQ[15:8]: the settle before each count of the search (reset 4).
- WIN[7:0]: the count window W of the band search and of the lock detector, in reference cycles
  (reset 64: one count is 1/64 = 1.6 % of the frequency; the bands are about 5.5 % apart). 0 is
  refused, 1..7 clamped to 8. WIN[15:8]: the search tolerance: a result whose count is more than
  this far from W is a search failure (reset 4 counts, 6.25 %). An end band (15 or 0) fails also
  when its count misses W outwards by more than one count, whatever the tolerance. A tolerance
  above W/8 (of the window as taken, after the clamp) is refused. Both: the section below.
- LOCK: lock after `lock count` good windows in a row (reset 4), loss after `loss count` bad
  windows in a row (reset 1); a window is good when its fb count is within the frequency
  tolerance of W (reset 0: in lock every window counts exactly W). Lock is the fb count and its
  settling alone: early is not a condition (a die whose lock point sits 10 to 40 ps from early's
  threshold keeps early at one value and must lock). The `run limit`: in lock, early keeping
  one value for 8 x `run limit` cycles in a row (reset 40: 320 cycles; 0 turns it off) takes
  the sequencer from TRACK back to CAL, the balance calibration, on the run's rise and from the
  512th cycle in TRACK on (a run that outlasts a calibration ended at an end of bal's range,
  cal_end, does not send it back again); it raises no loss of lock (rtl/rudi_lock.sv). Keep
  8 x `run limit` above 128 cycles (a calibration's window that ties holds runs of up to 64).
  The reasons for these values are in docs/sequence.md. Counts of 0 are clamped to 1.

## The search tolerance's bound and the end bands

The tolerance accepts the distance from the target to the band nearest it, which is at most half
the step between two adjacent bands. At the hold level, where the search counts, the bands are
3.9 % to 10.3 % apart (the band curves of the three corners' parameter files, model/params, from
the schematic's vco bench runs), so the nearest band is at most 5.2 % off, 3.3 counts at W = 64;
the reset tolerance of 4 counts (6.25 %) covers that with a count to spare. A tolerance above
W/8 (12.5 %) is wider than the count step between any two adjacent bands: a count a whole band
step from the target, one that the band beside the result serves or, beside an end band, one
that no band serves, would pass, and search_fail would no longer tell a search that found the
reference's band from one that did not. So a WIN write with WIN[15:8] > W/8 (W after the clamp)
is refused (err set, WIN unchanged). W/8 is the power-of-two fraction of W just above the largest
step (a shift, no multiplier); a tolerance between the largest step and W/8 (at W = 64: 7 or 8
counts) is taken.

At the end bands the tolerance alone does not decide: a search that ends at band 15 with its count
above W + 1 (still too fast: the reference asks for less than the lowest band gives at the hold
level) or at band 0 with its count below W - 1 (still too slow: more than the highest band gives)
fails whatever the tolerance, as no band beyond it is there to take the reference. The one count
of slack is the window count's resolution: at ff_cold band 15 gives 3.000 GHz at the hold level,
the bottom of the output range, and a 3.0 GHz target there must not fail on the count's rounding.
Before this test a reference 7.5 % above band 0 at tt missed the target by 5 counts against the
tolerance's 4: one count decided.

## STATUS

State codes: 0 IDLE, 1 WAIT, 2 SEARCH, 3 FAIL, 4 OPEN, 5 DWAIT, 6 ACQ, 7 TRACK, 8 CAL
(rtl/rudi_seq.sv). `cal_end` (bit 14): the last balance calibration ended at bal 0 or 63 without
centring early (above, Pump balance). The band field is 8 after reset (the middle of the range: band 0, the fastest,
runs at 4.40 to 7.68 GHz at the hold level over the corners' model parameter files, above the
divider's 4.4 GHz). `lol` is sticky: set when lock falls, cleared by writing 1 to bit 10 or by a
start (a CTRL write with run = 1). `err` is sticky, cleared by writing 1 to bit 12. `pend`
(bit 13) is 1 while a CTRL/RATE, GAIN or LMS word is on its way to the fb domain or kept to be
sent (above); it falls some 5 reference cycles after the last such write with fb in lock, and
stays 1 while fb is stopped. A write to STATUS changes nothing else; one with a 1 in any bit
other than 10 and 12 (a read-only bit, 14 among them) is refused and sets err (its 1s in bits 10 and 12 still
clear lol; err stays set, as a set wins over a clear in the same cycle). A write of 0 to STATUS
is taken and does nothing. Writes to COUNT, GPRE and the unused addresses 0xA..0xF are refused
and set err.

