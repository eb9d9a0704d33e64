# The loop's bandwidth at the slow process's -20 C, 0.665 V crossing (not mended)

Figures are the loop model's (model/rows.py loop_rows, the linear sampled loop of bench model's
rows) on parameters from schematic block runs, unless a line says schematic; the overlap, range
and coverage figures are the VCO's tuning curves (schematic) over the loop's vctrl range, 0.25 to
0.50 V, with the loop model's monotone cubic between the six measured levels.

## What broke

Bench loopgain (the part of bench model that the bandwidth and phase-margin rows rest on: the
point's own tuning curves, pump currents, DTC code-0 delay and filter) on the circuits of commit
b1b94ec at the twelve crossings of -20 and 105 C with 0.665 and 0.735 V (`signoff sim
signoff/rudi.toml loopgain --at temp=-20,105 --at vdd=0.665,0.735`) and the three corners:
- the slow process at -20 C, 0.665 V: 2.2367 to 6.5714 MHz, the highest at band 2, 4.000 GHz,
  vctrl 0.329 V (Kvco 3.68 GHz/V, Icp 42.0 uA at code 1), against the specification's 6 MHz;
- the others within 2 to 6 MHz, from 2.0420 MHz (fast, -20 C, 0.665 V) to 5.7224 MHz (typical,
  -20 C, 0.665 V); at tt / ss_hot / ff_cold 2.1328 .. 4.8586 / 2.1820 .. 5.5150 / 2.3395 ..
  4.5111 MHz, bench model's figures to every printed digit.
Over all fifteen points the bandwidth spans 3.22 : 1, where 2 to 6 MHz leaves 3 : 1; the slow
process's -20 C, 0.665 V point alone spans 2.94 : 1. Phase margin at least 55.83 deg everywhere.

No row held it before: bench model's rows run at tt, ss_hot and ff_cold, which pair the slow
process with 105 C only, and `make crossings` (bench model at the crossings) is no CI step. Rows
x_loop_bandwidth and x_loop_phase_margin (bench loopgain) now hold both at every crossing in CI.

## Cause

The VCO's gain over the loop's vctrl range. Its tuning footer starves the ring's NMOS side; the
PMOS pull-ups are not starved. The period is the starved falling transitions plus the fixed
rising ones, so as vctrl raises the footer's current the frequency saturates towards 0.50 V.
Kvco / f falls from 0.91 per volt near 0.33 V to 0.35 at 0.50 V at the slow process's -20 C,
0.665 V (band 2), where the PMOS are weakest; 0.67 to 0.27 at tt 105 C, 0.665 V. A study deck of
band 2 there (the vco bench's deck with vsn and the VCO's supply current written at each level):
from vctrl 0.25 to 0.50 V the ring's current rises 692 to 897 uA (+30 %) and its frequency 3.78
to 4.48 GHz (+18.5 %), vsn 0.176 to 0.139 V. Bandwidth goes as Icp Kvco R1 / N and Icp R1 holds
over the corners (the bias cell's I = V / R), so the loop takes the gain's spread over vctrl
(peak near 0.33 V, low end at 0.50 V) at every band, on top of the spread of the peak over the
points (0.54 to 0.91 per volt).

## Attempts (bench loopgain at the twelve crossings, and the three corners where it says so, on
## study copies of the tree of commit ef1cf5e; least margin = min(lowest / 2 MHz, 6 MHz /
## highest, phase margin / 50 deg); "loop gain x g" is the loop's Icp Kvco R1 scaled by g at the
## same zero and pole, model/rows.py loop_rows on the runs' own figures)

1. The filter alone, on the VCO of today (a study script over the fifteen points' figures): no
   shape reached a least margin of 1. Nominal 0.913; R1 x 0.8 with C1 x 1.25 0.860; R1 x 0.7,
   C1 x 1.4 0.779 (margin 49.6 deg); C2 x 1.5 0.898; C1 x 0.7 0.904 (margin 48.2 deg); loop gain
   x 0.85 0.908 (1.815 MHz at the low end).
2. A narrower vctrl range for the loop, on the VCO of today: 0.27 to 0.47 V with loop gain x
   0.85 gives 1.078, but the fast process's 105 C, 0.735 V crossing's top bands overlap 0.0 %
   over it (0.25 to 0.47 V: 9.8 %; 0.25 to 0.45 V: 3.0 %), against the specification's 10 %.
3. A VCO with a flatter gain: the ring's PMOS stronger, the band capacitors re-centred, the filter
   scaled to the new gain.
   - Tuning footer split, slvt 24 and lvt 32 fins (stacks of two, gate vctrl): 1.724 to 7.929
     MHz, 4.60 : 1. Worse; not looked into.
   - PMOS (mp0..mp7) 96 fins (64 today): 2.372 to 6.962 MHz, 2.94 : 1 (the slow -20 C, 0.665 V
     point 2.65 : 1), but band 15's bottom at ff_cold 3.010 GHz: no band gives 3.0 GHz.
   - PMOS 128, band capacitors x 1.19: 2.586 to 7.274 MHz, 2.81 : 1; with loop gain x 0.8 2.141
     to 5.665 MHz, least margin 1.059. The same with the tuning footer at 32 fins: 2.86 : 1.
   - PMOS 160, band capacitors x 1.31 (94, 188, 376, 752 fins), and the filter R1 1.90 kohm, C1
     138 pF, C2 3.64 pF (loop gain x 0.76, C1 / C2 kept): 2.2101 to 5.5388 MHz over the twelve
     crossings, phase margin at least 56.71 deg: the bandwidth rows met with some 10 % to spare.
     A whole `signoff run` of that tree (study copy, four bench runs at once; the figures of the
     benches that ran before its copy's circuits were changed for the next study, vco at the
     corners, model, loop, phases, power, blocks, mismatch, dtc and mmd, are counted): at tt /
     ss_hot 2.4033 .. 4.2664 / 2.4100 .. 4.8063 MHz (model), the loop on transistors 5.341 /
     5.694 / 14.471 ps and 25.5 / 15.4 / 13.2 ppm, model agreement 12.77 / 15.01 / 14.62 %,
     phase spacing 3.14 / 3.35 / 3.22 deg, power 1.189 mW, all met; but
     - the band search at ss_hot flags failure for 3.9 and 4.0 GHz, so cold_start and relock
       there give no figure: band 0 at the hold level (0.339 V) gives 3.907 GHz (4.214 today);
     - mm_trim_gain_error 0.6311 % at tt and grid_trim_gain_error 0.5602 % at ss_hot, against
       0.5 % (today 0.4834 and 0.4814 %): the trim at the fractions of two codes
       (signoff/pending, lms_two_code_fractions) moves with the loop's response;
     - bench model at ff_cold stopped on a VCO noise deck (nz_b10_v3770_pre, timestep too small).
   The band span at the hold level narrows as the PMOS grows: the margin of band 0 over 4.0 GHz
   at ss_hot plus that of band 15 under 3.0 GHz at ff_cold (its hold level 0.376 V) is 8.1 % today
   (+5.4 and +2.7 %), 2.2 % with PMOS 128 and the band x 1.19, 0.5 % with the band x 1.10, 0.4 %
   with PMOS 160 and the band x 1.31, 0.3 % with a 96-fin slvt PMOS; with the ring's NMOS at 40
   fins (PMOS 128, band x 1.19) 5.5 %, but every frequency some 10 % lower (f_max 3.995 GHz).

## Where it stands

Not mended: the circuits are those of commit b1b94ec, and signoff/pending holds
x_loop_bandwidth with 6.5714 MHz. What the attempts show is needed together: a flatter VCO gain
(the stronger PMOS does it), a band span that still covers 3.0 to 4.0 GHz at the hold level at
both the slow and the fast corner (the hold stack parks vctrl near vdd / 2, lowest at the slow
corner's 0.665 V where the top band is slowest and highest at the fast corner's 0.735 V: with
the hold at 0.375 V at ss_hot and at 0.339 V at ff_cold, the tuning curves of the last attempt
give 3.0 and 2.6 % more, the VCO of today 2.5 and 2.3 %; not built), and a trim at the
fractions of two codes that does not move past 0.5 % with the loop's response.
