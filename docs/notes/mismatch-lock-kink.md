# Bench mismatch: the lock fit's kink on the wrong side of zero

- Slip: benches/mismatch.py fitted each die's charge a cycle on the lock's side of a kink put at
  minus the PFD's offset (up width - dn width at zero advance). The pulses are equally wide where
  that difference is zero; it falls one to one as fb comes earlier, so the kink lies at plus the
  offset. Found by reading the bench's definitions against tests/test_mismatch.py's reads while
  the PFD was being resized.
- Effect: only which reads the lock fit takes (those more than 0.2 ps from the kink on the lock's
  side); with a die's lock within about twice its PFD offset of zero the fit could take reads of
  both slopes. The offset is 1 to 2 ps at most over the 8 seeds, so the figures move by little:
  the worst early - lock over the seeds 23.93 / 13.63 / 36.84 ps at tt / ss_hot / ff_cold after
  the fix (`signoff sim signoff/rudi.toml mismatch --corner tt,ss_hot,ff_cold`, commit 993f18e's
  circuits), against 24.1 / 13.4 / 36.8 ps before (commit bb7427e).
- Fix: equal_width_advance, the zero of the width line (-w0 / g), is the kink in early_figures
  and in lock_points. Tests: a die with unequal currents whose kink is at +3 ps gives its lock at
  2 ps exactly, and with the kink at -3 ps the lock moves; a garbled width line fails.
