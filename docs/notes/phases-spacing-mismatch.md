# Phase spacing under mismatch: the ring's inverters set it, and it misses the limit

- What broke: the phases bench (benches/phases.py, schematic, tt, 8 seeds of delvtrand with
  sigma 20 mV on every transistor of the vco, the phase_buf and the bias cell, each seed re-locked
  to 3.0 and 4.0 GHz) gave spacing_error_deg = 16.5 against the specification's 5 degrees
  (`signoff sim signoff/rudi.toml phases --corner tt`, first run with the re-lock; 3.0 GHz: 16.3,
  4.0 GHz: 16.5; without mismatch 0.13 and 0.15). Every seed missed: the seeds' worst errors were
  6.3 to 16.3 degrees at 3.0 GHz and 7.1 to 16.5 at 4.0 GHz.
- The spacing follows the die, not the frequency: each seed's eight mean spacings at 3.0 and
  4.0 GHz (in different bands) agree within about 2 degrees pair by pair.
- Cause, from a diagnostic run at tt, 4.0 GHz, band 5 (the same eight draws, kept on one group of
  devices at a time, the others nominal; a script outside the project, not a bench):

  | mismatch kept on | worst spacing error over 8 seeds (deg) | per seed |
  |---|---|---|
  | the 16 ring inverter devices (mp0..7, mn0..7) | 17.2 | 4.0 to 17.2 |
  | the phase_buf (32 devices) | 5.1 | 2.2 to 5.1 |
  | the latch (8 devices) | 1.8 | 0.4 to 1.8 |

  A 20 mV threshold offset on a ring inverter changes that stage's delay (about 31 ps at 4 GHz)
  by several per cent; the specification's mismatch is one sigma a device, whatever its size, so
  the ring's 32-fin devices gain nothing from their width. The ring inverters' NMOS sit on the
  starved virtual ground vsn, at a small overdrive, where a threshold offset weighs most. The
  phase buffers alone use the whole 5-degree budget on some seeds.
- The bias cell and the VCO's footer mirror move each die's frequency by up to 22 % at the
  nominal vctrl (f_seed_spread_pct); the bench re-locks each seed (vctrl, and the band where
  needed), as the loop and the band search would.
- Fix: not made yet. The ring must lose most of its stage-delay sensitivity to a threshold offset
  (more overdrive in the ring devices, less starving, a ring that averages its phases between
  neighbouring stages), and the phase buffers theirs (their two stages add up to 5 degrees alone).
  The row stays on signoff/pending until the bench meets it.
