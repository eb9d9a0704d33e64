# Mismatch bench: a drawn DTC at ss_hot fires after its code change

## What failed

Bench mismatch at ss_hot (`taskset -c 5 signoff sim signoff/rudi.toml mismatch --corner ss_hot`,
commit b56f806, schematic) stopped in the DTC runs: "mm_dtc_s1: ngspice exit 0, log says error",
the log's measurements "nxt0 ... out of interval" and "dly1 ... out of interval". The DTC deck is
the dtc bench's (benches/dtc.py run_codes: 4.0 GHz, a warm-up trigger, then codes 0 and 255, the
code changing 1.3 ns after each div edge, the deck ending at the last code change), fed by the
die's drawn bias cell, with the die's draws on the DTC's input mirror (mid1, mid2, mim1, mim2).

## Cause

Seed 1's code-255 edge comes after the deck's code change. A copy of that deck with its stop moved
from 7.675 to 9.0 ns (a study run of the bench's own deck file, not committed; ss_hot):
code 0 432.2 ps, code 255 1 164.4 ps after the retiming clk edge, out at 7.6767 ns against the
code change at 7.675 ns (full scale 732.2 ps); seed 8 (the same study on the run of commit
9299781, where both seeds' DTC runs failed: the run of b56f806 stopped at the first failed die)
442.4 and 1 198.9 ps, out at 7.711 ns (full scale 756.6 ps). The nominal die in the bench's own run: 402.5 and
1 063.8 ps (out 0.1 ns before the code change; full scale 661.3 ps). Seed 1's bias output to the
DTC is 9.709 uA (nominal 9.610 uA, mm_bias_dc), so the slower ramp is the DTC's own input
mirror's draw (the mirror of 2 and 10 fins, a linearised sigma of about 11 % of the ramp current,
the note "The bias cell under per-fin mismatch, and the DTC's full scale on a drawn die").

So at ss_hot a drawn die's longest delay uses the whole time from the retiming edge to the code
change: at 4.0 GHz the DTC's offset plus full scale reaches 1.16 ns of the 1.16 ns the deck leaves.
Whether the loop's own timing (the code change after div in rudi_frac and the DTC's reset) has
the same margin was not examined.

## What the bench does now (benches/mismatch.py)

A die's failed DTC run still fails the bench (exit 1: every row of the bench at that corner reads
"not measured"), but the bench now prints first every figure that the other runs measured: each
die's pump, early, settle and bias figures, each measured die's full scale and calibration, and no
worst taken over a part of the dies (commit 2691c6d).

## Not done

The DTC (circuits/dtc.sp, its input mirror being redesigned) and the DTC deck's window
(benches/dtc.py) are not this bench's; neither was changed. A mirror matched well enough to keep
the slowest die's code 255 inside the window, or a window that follows the code change in the
loop, would close it.
