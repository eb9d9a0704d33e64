# Loop design of the first closed loop

The figures here are from the loop's linear (continuous-time) design view, model/linear.py, fed
with block figures measured on the schematic; they are design arithmetic, not the specification's
model rows (the edge-by-edge loop model that those rows need is not built yet, and the rows
loop_bandwidth and loop_phase_margin stay on signoff/pending).

## Operating point

N = 14 + 96/256 = 14.375, fref = 250 MHz, fout = 3.59375 GHz (fractional mode, DTC on).

| quantity | value | from |
|---|---|---|
| Icp | 42.4 uA (up) / 42.35 uA (dn) at vctrl 0.35 V | benches/blocks.py, tt (Icp / ib = 4) |
| Kvco in the lock band | 1.92 GHz/V (band 7) | benches/vco.py, tt, at the lock point |
| Kvco as the loop bench measures it | 1.79 GHz/V (band 7, vctrl 0.25 to 0.45 V) | benches/loop.py presets, tt |
| DTC LSB | 2.096 ps; gain word = round(Tvco / LSB) = 133 | benches/dtc.py and the loop presets, tt |

## Filter

Crossover at 2 pi x 3.2 MHz, zero and pole a factor sqrt(b + 1) = 3.74 either side (b = C1/C2 = 13):

    Ctot = Icp Kvco sqrt(b + 1) / (N wc^2),  C1 = Ctot b / (b + 1),  C2 = Ctot / (b + 1),
    R1 = sqrt(b + 1) / (wc C1)

With Icp = 42.4 uA and Kvco = 1.92 GHz/V: R1 = 3.82 kohm, C1 = 48.7 pF, C2 = 3.74 pF
(circuits/lpf.sp; each scaled by the corner's rscale or cscale).

## What the linear view gives (model/linear.py, nominal R and C)

| Kvco (GHz/V) | N | crossover (MHz) | phase margin (deg) | closed-loop -3 dB (MHz) |
|---|---|---|---|---|
| 1.79 (loop bench, tt) | 14.375 | 3.00 | 60.0 | 4.66 |
| 1.92 (vco bench, tt) | 14.375 | 3.20 | 60.1 | 5.00 |
| 1.42 (vco bench, ss_hot) | 16 | 2.24 | 58.5 | 3.41 |
| 2.30 (vco bench, ff_cold) | 12 | 4.39 | 58.9 | 7.08 |

The last row is outside the specification's 2 to 6 MHz: the VCO's gain spread over corners and
bands (1.42 to 2.30 GHz/V at the lock point) and N from 12 to 16 move the bandwidth by about 2:1
with a fixed pump current. The model rows will show where; a pump current set per band and N
(from the band search's measured gain) is the planned remedy. This is written down here, not
solved yet.
