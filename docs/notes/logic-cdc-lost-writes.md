# Logic: register writes lost on their way into the fb domain

**Seen.** An Icarus bench of rudi_regs and rudi_fbcfg: two CTRL or RATE writes between two falling
fb edges cancelled. With the documented start (RATE, GAIN, CTRL, one reference cycle apart) and
fb stopped, or at a 9.2 ns period, the fb side kept N = 14 + 96/256 while RATE read 12 + 4/256;
the switch to integer mode (CTRL, then RATE one reference cycle later) with fb at a 4.2 to
4.6 ns period was lost at 1 to 2 of 21 clock phases, the fb side staying fractional with
dtc_en = 0. Nothing flagged it. tests/cases/fbcfg_tb.sv (its scenarios: the documented start
with fb stopped and then at 4 ns; at 9.2 ns, 21 phases; stopped, then 9.2 ns, 21 phases; the
switch to integer mode at 4.2, 4.3, 4.4, 4.5 and 4.6 ns, 21 phases each) run on the RTL of
commit 9623dd8 (iverilog -g2012, vvp): 92 failed checks in 148 runs: the start with fb stopped
lost RATE (both fb periods after it), the start at 9.2 ns lost it at 6 of 21 phases, stopped
then 9.2 ns at 21 of 21, the switch to integer mode at 1, 1, 3, 2 and 3 of 21 phases (4.2 to
4.6 ns).

**Cause.** Each accepted CTRL or RATE write flipped one toggle bit (cfg_tog, gain_tog for GAIN),
and the fb side took the reference domain's live words when it saw the bit change across its
synchroniser flops. Two flips between two falling fb edges left the bit where it was: the fb
side saw no change and kept its old words. With fb stopped every flip was seen at once, an even
number of them as none. rudi_fbcfg's comment ('a second write within three fb periods may be
seen once, with its last value') held only when fb ran fast enough to see each flip. The fb
side also read the live words while they could change (a write in the cycle of its take).

**Fix.** A request and an acknowledge for each word (rtl/rudi_xfer.sv, three channels in
rtl/rudi_fbcfg.sv: {mode, nint, frac}, GAIN, LMS.k): the reference side holds the word being
sent in its own register while the request is out; a write meanwhile is kept (the register
block has the latest value) and sent after the acknowledge, so the fb side ends with the last
value written; STATUS[13] shows a word pending; the sequencer waits for it before the band
search and before the lock detector runs in ACQ (rtl/rudi_seq.sv). With fb in lock the first
write's latency is the old one (used from fb edge E + 3). The same bench on this change: 0
failed checks in 148 runs (tests/test_ctrl_fbcfg.py, which also requires the bench to fail when
the channel forgets a write made while its request is out). The logic bench's cases
writes_fb_stopped and writes_fb_slow run the start with the logic's fb stopped for 250
reference cycles and with fb slower than the reference, around the loop model's Plant.
