# rudi_ctrl: clock-domain crossings

rudi_ctrl has two clocks: clk_ref (the reference, 250 MHz: the register port, the sequencer, the
band search, the lock detector, rudi_gscale) and clk_fb (the DTC's output edge fb: the
accumulator rudi_frac, the LMS rudi_lms, the fb edge counter). In lock their rising edges meet
within picoseconds; out of lock (the bias wait, the band search, a slip, fb stopped before the
VCO runs) they have no fixed phase, and fb may run slower or faster than the reference. fb is
high except for the DTC's ramp: it falls a DTC delay (0.27 to 1.04 ns over the corners' model
parameter files) before it rises.

Every signal that one domain launches and the other takes is in the table below; there is no
other path between the domains. (An OpenSTA session on the flow's floorplanned design with
flow/rudi_ctrl.sdc, report_checks from each clock to the other, listed every endpoint of such a
path: the flops named here, and the fb logic behind the held words' bypass: rudi_frac's
registers, the LMS register and its window sums.) In each synchroniser the flops of the receiving domain are on its FALLING edge
and are copied onto its rising edge by one register before any logic uses them, so a toggle or
level launched at a rising edge of one clock is taken, in lock, by the next falling edge of the
other; the latencies in the header of rtl/rudi_ctrl.sv count on that edge.

| signal | from | to | how | why it is safe |
|---|---|---|---|---|
| {mode, nint, frac} (14 bits: CTRL.frac, RATE) | reference (rudi_xfer u_cfg's hold register) | fb: rudi_frac, through the bypass, and q_r | request and acknowledge (rtl/rudi_xfer.sv) | hold is written only at the edge that sends it (req toggles there too) and stands still until the acknowledge is back; the fb side reads it only at and after the third rising fb edge after the toggle (R3), more than two fb periods after hold was launched; bounded to one fb period |
| GAIN word (16 bits) | reference (u_gain's hold) | fb: the LMS register (gload loads it) | request and acknowledge | as above; every write is sent (a load restarts the LMS), a write while a request is out is sent after the acknowledge |
| LMS[3:0], k (4 bits) | reference (u_k's hold) | fb: rudi_lms's step | request and acknowledge | as above. A bare two-flop synchroniser of a 4-bit word could show a mix of old and new bits for one fb cycle (k = 0, a step 32 times the reset one, among them) |
| the three channels' request toggles | reference (rising) | fb: cs0, cs1 (falling clk_fb), cs2, take (rising) | two-flop synchroniser of a toggle | one bit, changed once a handshake; a metastable cs0 has a whole fb period to settle before cs1; bounded to half a reference period, so that in lock the toggle is taken by the falling fb edge before the next reference edge |
| the three channels' acknowledges (ack_f) | fb (rising, = cs2 at R3) | reference: rudi_sync (two falling clk_ref flops, a rising register) | two-flop synchroniser of a toggle | one bit, changed once a handshake, after the word is in q_r; bounded to half a reference period |
| lms_run, lms_arm, warm | reference (registers) | fb: rudi_sync u_sync_lms (two falling clk_fb flops, a rising register) | two-flop synchroniser of levels | each a level of its own that changes at most once in hundreds of cycles (TRACK, lock, a relock); seen a fb cycle apart, the LMS starts or stops one edge earlier or later; bounded to half a reference period |
| fb edge count (10 bits) | fb (the Gray register, rising) | reference: g1, g2 (falling clk_ref), decoded into fb_cnt (rising) | Gray code and a two-flop synchroniser (rtl/rudi_fbcount.sv) | one bit changes at each fb edge, so a reading taken while it changes is the old or the new count; the bits are bounded to half a reference period, within one fb period of each other |
| gain word in use (16 bits), trim_done | fb (the LMS register, rising) | reference: rudi_sync u_sync_back (two falling clk_ref flops, a rising register): GAIN reads, STATUS[11], rudi_gscale | two-flop synchroniser of a word that the LMS moves only in lock | the LMS updates the word only in TRACK, locked, where it changes at rising fb edges, 2 ns before the falling reference edge that takes it; the bits are bounded to half a reference period. Out of lock it stands still but for a GAIN load (gload), which may come at any phase: a GAIN read, or rudi_gscale's sum at a relock, in the reference cycle of such a load can see a mix of the old and the new word for that cycle (a GAIN write during the 50 cycles of a relock's rescale is not supported) |
| early (input port) | the PFD's sampler, launched by the reference's rising edge | reference: rudi_lock's e_n (falling clk_ref); fb: rudi_lms's e_q (falling clk_fb) | one flop on the falling edge, then a rising-edge register | in the reference domain it is taken half a period after it changes (a synchronous path); in the fb domain the LMS uses it only in lock, where fb falls 3 ns less the DTC's delay after the reference edge that changed it; out of lock e_q may go metastable and its value is not used (the LMS runs only in lock) |

## Resets

| reset | domain | how | why it is safe |
|---|---|---|---|
| rst_n (input port) | every flop of the reference domain, rising and falling edge, and rudi_xfer's reference side | asserted asynchronously; released synchronously to clk_ref, by the host's reset synchroniser of the reference domain (10 to 20 % of a period after a rising edge), or with the reference stopped (the benches: the loop decks release it before the reference runs) | the release is timed in the flow as an input of clk_ref (flow/rudi_ctrl.sdc): recovery and removal of every reference-domain flop |
| rst_fb_n (rtl/rudi_rstsync.sv) | every flop of the fb domain (rudi_frac, rudi_lms, the fb counter, the channels' fb side, u_sync_lms) | asserted asynchronously with rst_n; released by two rising clk_fb flops, at the second rising fb edge after rst_n rises; the fb domain works from the third | fb is the DTC's output, unrelated to the host's clock, so the release is made on fb itself; it is launched by a rising fb edge and timed in the flow as a path of clk_fb (a whole period to the rising-edge flops, the high time to the falling-edge ones). While fb is stopped the fb domain stays in reset, and a request sent then is taken once fb runs |

Why the reference domain has no synchroniser of its own inside the IP: a two-flop synchroniser
releases its domain at the second clock edge after rst_n rises, and the first write is then
taken at the third. The transistor loop bench (benches/loop.py, ctrl_schedule: rst_n released
at 0.3 ns, the first write at the first reference edge, 1 ns) and the logic bench release rst_n
with the reference stopped and write at the first and second reference edges (CTRL open, which
turns the bias on, and GAIN, or RATE and GAIN); with a synchroniser in the reference domain both
writes would be lost. So the reference domain takes rst_n as a reset released on clk_ref, and
the flow times that release.

## Latencies (in lock, rising fb and reference edges meeting)

- A word written at reference edge E is used by the fb logic from fb edge E + 3 (a GAIN word is
  in the LMS register from that edge; written at E - 1, its first code is on the fb edge at
  E + 5); the acknowledge is back at reference edge E + 5, where pend (STATUS[13]) falls.
- A second write of the same channel before that acknowledge is sent at E + 5 and used from
  E + 8; a CTRL or RATE write that leaves the words as the fb side has them sends nothing.
- A word written while fb is stopped after a reset is used from the fifth rising fb edge once
  fb runs: the first two release the fb domain's reset, the next three take the word.

## Timing of the routed design

The flow bench (`taskset -c 4,5 signoff sim signoff/rudi.toml flow`, commit 5f6e5bc, the routed
and extracted layout) met setup by 29 ps and hold by 19 ps, routed with no violation. Its corner
sessions' worst slacks include the recovery and removal checks (OpenSTA's path group
asynchronous) and the crossings' bounds (path group path delay). Read from the same routed design
and SPEF by an OpenSTA session of each corner's Liberty alone with flow/rudi_ctrl.sdc (the bench's
own session with report_checks by path group added): recovery at least 1027.5 ps (slow) and
1057.3 ps (fast), the release of rst_n at the falling-edge flops of the gain word's
synchroniser; removal at least 85.8 ps (slow) and 37.5 ps (fast), the fb domain's release at the
fb edge counter; the crossings' bounds at least 1134.4 ps (slow) and 1169.5 ps (fast), early's
port to the LMS's falling-edge flop, and 1534.0 ps (slow) for a held word (LMS.k through the
LMS's window sums to trim_done) against its 4 ns.
