# Phase spacing under mismatch: the ring's inverters set it, and it misses the limit

- What broke: the phases bench (benches/phases.py, schematic; 8 seeds of delvtrand with sigma
  20 mV on every transistor of the vco, the phase_buf and the bias cell; each seed re-locked to 3.0
  and 4.0 GHz) gives spacing_error_deg = 14.4 (tt), 15.0 (ss_hot) and 15.3 (ff_cold) against the
  specification's 5 degrees (`signoff sim signoff/rudi.toml phases --corner C`, on the VCO with the
  phase resistors and the 64-fin ring). Without mismatch the same runs give 0.07 to 0.44 degrees.
  Of the 16 seed runs at each corner (8 seeds at two frequencies) one is within 5 degrees at tt and
  at ff_cold, none at ss_hot; the seeds' worst errors run from 4.1 to 15.3 degrees. An earlier VCO
  (32-fin ring, no phase resistors) gave 16.4 (tt) and 17.2 (ff_cold).
- The spacing follows the die, not the frequency: each seed's eight mean spacings at 3.0 and
  4.0 GHz (in different bands) agree within 2.7 degrees pair by pair (tt; 1.5 at ss_hot, 1.3 at
  ff_cold).
- Cause, from a diagnostic run at tt, 4.0 GHz, band 5, VCO with the phase resistors (the same
  eight draws, kept on one group of devices at a time, the others nominal; a script outside the
  project, not a bench):

  | mismatch kept on | worst spacing error of each of the 8 seeds (deg), sorted |
  |---|---|
  | the 16 ring inverter devices (mp0..7, mn0..7) | 3.9 5.2 6.5 6.6 6.7 8.5 12.5 14.6 |
  | the phase_buf (32 devices) | 2.8 3.4 3.5 3.9 4.1 5.8 6.1 6.5 |
  | the band's MOS capacitors (32 devices) | 0.3 0.7 0.8 0.8 1.0 1.1 1.2 1.5 |

  (With the earlier VCO the latch alone gave 0.4 to 1.8 degrees.) A 20 mV threshold offset on a
  ring inverter changes that stage's delay (about 31 ps at 4 GHz) by several per cent; the
  specification's mismatch is one sigma a device, whatever its size, so the ring's wide devices
  gain nothing from their width. The ring inverters' NMOS sit on the starved virtual ground vsn,
  at a small overdrive, where a threshold offset weighs most. The phase buffers alone use more
  than the whole 5-degree budget on three seeds of eight.
- Fix: not made yet. The ring must lose most of its stage-delay sensitivity to a threshold offset
  (more overdrive in the ring devices, less starving, stronger averaging of neighbouring phases),
  and the phase buffers theirs. The row stays on signoff/pending until the bench meets it.
