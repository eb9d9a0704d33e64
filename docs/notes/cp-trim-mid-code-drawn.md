# Pump balance trim: the step at the mid code on drawn dies

## What was seen

Bench mismatch now reads each die's trim segments (benches/mismatch.py trim_measure: the up
current at the mid code and at the codes with one bit changed from it, DC, vctrl 0.375 V, the
loop's pump code) and from them the up current at every code (trim_ratio: add segment k takes a
share a_k off the idle path, so the balance loop raises every source by 1 / (1 - sum a_k); the
subtract segment takes its share a5 off the up current), checked at codes 31 and 63 against the
die's own measured current. At tt (build/mm_dev_tt, commit b56f806, schematic, the model within
0.099 % at both check codes on every die) the change of the up current from code 32 to code 31,
nominally -1 unit of 231 (-0.35 %), was on the drawn dies:

| die | code 31 | code 33 | code 0 | code 63 | a5 - (a0 + .. + a4), units of 1/231 |
|---|---|---|---|---|---|
| nom | -0.349 % | +0.452 % | -13.92 % | +15.77 % | +0.70 |
| s1 | -1.804 % | +0.668 % | -14.17 % | +14.41 % | +3.64 |
| s2 | +4.358 % | +0.742 % | -12.61 % | +19.42 % | -8.43 |
| s3 | +4.540 % | +0.716 % | -10.95 % | +17.39 % | -8.93 |
| s4 | -2.174 % | +0.683 % | -15.28 % | +15.48 % | +4.35 |
| s5 | +0.777 % | +0.956 % | -13.16 % | +16.06 % | -1.55 |
| s6 | -1.432 % | +0.306 % | -14.70 % | +15.55 % | +2.86 |
| s7 | +0.584 % | +0.291 % | -13.95 % | +16.89 % | -1.15 |
| s8 | +3.839 % | +0.448 % | -12.29 % | +18.39 % | -7.49 |

So on five of the eight dies code 31 gives more up current than code 32: the trim is not
monotonic at its mid code by up to 9 units (about 4 % of the up current, 1.2 to 1.6 ps of lock
point at 35 to 46 ps pulses). The runs of commit 9299781 (build/mm_tt, build/mm_ss_hot,
build/mm_ff_cold) give the same tt figures, at ss_hot code 31 +3.19 / +3.41 % on seeds 2 / 3
(-6.2 / -6.7 units; seeds 1 and 8 not read: their DTC runs failed before the calibration), at
ff_cold +5.26 / +5.38 / +4.70 % on seeds 2 / 3 / 8 (-10.1 / -10.6 / -9.1 units), five of eight
dies non-monotonic at tt and ff_cold, four of six at ss_hot. The subtract segment mt5 (32 fins in one device, sigma 20 mV /
sqrt(32) = 3.5 mV) and the five add segments (31 fins in five devices, the one-fin mt0 at 20 mV)
are drawn apart, and at weak inversion a few mV move a segment's current by several per cent.

## What it does to the calibration

The calibration's rule steps one code a window by early's sign; it walks through a
non-monotonic step as long as early's sign does not change there. Where a die's lock sits on
such a step, the rule ends stepping between two codes up to that step apart, so early - lock
after the calibration can reach half of it or more. At tt the rule ended on every die within
0.52 ps of early's threshold (0.20 LSB of the die's DTC, row mm_early_lock_after_cal): no die's
lock fell on the mid-code step. The local steps elsewhere (s8 between codes 37 and 38) were up
to about 1 ps. At ss_hot and ff_cold (commit 9299781) the worst was 0.404 ps (0.169 LSB, of the
seven dies with a DTC run) and 0.514 ps (0.258 LSB).

## Not done

circuits/cp.sp is not this bench's; the trim was not changed. A subtract segment and add segments
matched to each other (more fins, or a unit-element trim whose codes switch units one at a time)
would make the mid-code step monotonic.
