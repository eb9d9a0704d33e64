# Jitter estimate: R1's noise, the VCO's noise at the ends of vctrl, the device-noise defaults

The jitter row (model/noise.py, an estimate from .noise and the oscillator's impulse sensitivity
function through the loop model; model, parameters from the corner's schematic block runs) had
four sources, and the VCO's noise was measured once a corner, in the band nearest mid range at
3.594 GHz, and scaled by (f_out / f_osc)^2 to every output frequency. The row's worst points sit
at the ends of the loop's vctrl range (tt band 12 at 0.50 V, ss_hot band 2 at 0.25 V, ff_cold
band 12 at 0.50 V), so the row rested on a measurement made at another bias of the ring.

## What changed

1. **R1's thermal noise** is a fifth source, lpf: 4 k T R1 (the corner's temperature and rscale)
   in series with R1, through H_R = (C1 / Ct) / (1 + s R1 C1 C2 / Ct) to vctrl and 2 pi Kvco / s
   to the output phase, high-passed by the loop as 1 / (1 + L) (the derivation and both limits
   are in model/noise.py's text; tests/test_noise.py checks them to 1 to 2 %). The loop model
   carries it too, as a seeded voltage in series with R1 held over each reference period
   (model/loop.py), so the time-domain cross-check has all five sources.
2. **The VCO's noise at three control voltages.** Bench model runs benches/noise_vco.py
   vco_noise in the lock band at the lock point and at both ends of the vctrl range (0.25 and
   0.50 V); each output frequency takes the point nearest its vctrl (model/noise.py vco_point).
   The three points run one ngspice run at a time each in the bench's pool of four, and start
   as soon as the tuning curves are in, beside the DTC's code runs (before, the one point waited
   for the DTC's codes and then ran on the bench's critical path).
3. **The device noise is BSIM-CMG's default.** The kit's model cards (7nm_TT.pm, 7nm_SS.pm,
   7nm_FF.pm of the ASAP7 ngspice models) set none of the model's noise parameters (no noimod,
   tnoimod, fnoimod, ef, em, af, kf, noia, noib, noic, ntnoi): every .noise run takes the
   model's defaults. The label printed with jitter_ps says so, and the bench prints the
   estimate with every white part of the device sources x2 (jitter_white_x2_ps) and every
   flicker part x4 (jitter_flicker_x4_ps), each at its own worst grid point; R1's noise is
   not scaled. The VCO's "flicker" term holds the bias path's filtered noise (benches/noise_vco.py,
   item 4 of its text), and that part is mostly white noise of rib and the bias cell through the
   rib/cibf low-pass (at tt it falls as 1 / f^2 in S_phi f^2 between 1 and 10 MHz), so x4 on it
   overstates what a flicker error would do there.
4. **Power and figure of merit.** The steady-cycle run of each VCO point gives the VCO's and the
   phase buffers' supply power; the bench prints power_vco_buf_mw at the worst point's VCO point
   and fom_vco_buf_db = 10 log10((jitter / 1 s)^2 (P / 1 mW)). No run of the model bench
   measures the bias cell, pump, DTC, divider, PFD, lanes or logic supply, so that figure of
   merit is the oscillator's share only, better than the whole IP's.
5. **Left out, and said in the label:** the phase buffers (outside the loop), the PFD's flops
   and reset, the divider and its retiming flop (inside it). No .noise run of the model bench
   gives them; a timing-noise run for each like benches/noise_cp.py ref_noise (a slope from a
   transient, .noise at DC levels of the switching point) was not built.

## Figures at tt (model; bench model, `signoff sim signoff/rudi.toml model --corner tt`)

Before: the estimate of the code before this change on the parameter file of the run below
(2.4087 ps, the committed model/params/tt.json's figure to every digit: the VCO's curves and noise
point are the same in both). After: the run of the benches as committed with this note.

| figure | before | after |
|---|---|---|
| jitter_ps | 2.4087 (band 12, 3.005 GHz, 0.50 V) | 2.3837 (band 7, 3.411 GHz, 0.25 V) |
| by source at the worst point (ps) | ref 0.177, dtc 0.401, cp 0.152, vco 2.364 | ref 0.193, dtc 0.413, cp 0.173, vco 2.306, lpf 0.357 |
| int_jitter_ps | 2.3576 | 2.1109 |
| jitter_time_domain_ps (against the PSDs) | 1.7257 (1.6855) | 1.7670 (1.7360) |
| jitter_white_x2_ps, jitter_flicker_x4_ps | | 2.8162, 3.9492 |
| power_vco_buf_mw, fom_vco_buf_db | | 0.8046, -233.40 |

R1 alone, with the one mid-range VCO point as before: 2.4271 ps (+0.018 ps; lpf 0.299 ps at
band 12, 3.005 GHz). The VCO points (band 7): 0.250 V 3.411 GHz, s_phi_white 1123, s_phi_flicker
2.808e9, -87.07 dBc/Hz at 1 MHz, 81 % of the flicker through the bias path, VCO 0.688 mW and
buffers 0.117 mW; 0.353 V 3.596 GHz, 1093, 2.207e9, -87.83 dBc/Hz, 79 %, 0.754 + 0.123 mW;
0.500 V 3.840 GHz, 1037, 1.462e9, -89.03 dBc/Hz, 72 %, 0.849 + 0.131 mW. The ring is noisier at
the bottom of vctrl (the bias-defined footer carries more of the current there), quieter at the
top: the former worst point (0.50 V) fell, and the 0.25 V end is the worst now.

Nearest-vctrl with a band's (f_out / f_osc)^2 scaling stands in for the other bands: a scratch
run of vco_noise at band 12, 0.50 V (tt, the former worst point, not a bench run) gave
s_phi_white 595.5 and s_phi_flicker 9.42e8 at 3.003 GHz, against 634 and 8.94e8 from band 7's
0.50 V point scaled to that frequency (-6 % and +5 %).

## Figures at ss_hot (model; bench model, `signoff sim signoff/rudi.toml model --corner ss_hot`)

The same comparison, on the parameter file of the run of the benches as committed with this note
(the code before this change gives the committed model/params/ss_hot.json's 2.3087 ps on it):

| figure | before | after |
|---|---|---|
| jitter_ps | 2.3087 (band 2, 3.624 GHz, 0.25 V) | 2.7107 (band 2, 3.624 GHz, 0.25 V) |
| by source at the worst point (ps) | ref 0.226, dtc 0.403, cp 0.193, vco 2.254 | ref 0.226, dtc 0.403, cp 0.193, vco 2.642, lpf 0.345 |
| int_jitter_ps | 2.1941 | 2.5737 |
| jitter_time_domain_ps (against the PSDs) | 1.7428 (1.7460) | 1.7897 (1.8030) |
| jitter_white_x2_ps, jitter_flicker_x4_ps | | 3.5321, 3.6947 |
| power_vco_buf_mw, fom_vco_buf_db | | 0.5672, -233.80 |

The VCO points (band 3): 0.250 V 3.378 GHz, s_phi_white 2327, s_phi_flicker 1.360e9, -87.34
dBc/Hz at 1 MHz, 67 % of the flicker through the bias path, 0.452 + 0.115 mW; 0.376 V 3.603 GHz,
2050, 9.465e8, -88.24 dBc/Hz, 59 %, 0.503 + 0.122 mW; 0.500 V 3.789 GHz, 2048, 8.362e8, -88.41
dBc/Hz, 52 %, 0.547 + 0.128 mW. The worst point stays where it was, and its VCO noise, measured
now at its own vctrl, is 44 % more flicker and 14 % more white FM than the mid-range point gave
it: the VCO's part rises from 2.254 to 2.642 ps, R1 adds 0.345 ps in quadrature, and the row
rises by 0.40 ps. ff_cold was not
run with the new benches.

## Cost (the bench's own prints; the machine shared with other runs, load 8 to 10)

| | block runs (wall) | bench_minutes | vco noise part (ngspice CPU-min, runs) | ngspice_cpu_minutes | python_cpu_minutes |
|---|---|---|---|---|---|
| run 1: three points after the DTC codes | 9.9 | 11.62 | 7.27 (21) | 33.84 | 1.79 |
| run 2: three points beside the DTC codes (committed) | 8.5 | 10.83 | 8.36 (21) | 36.76 | 2.06 |
| ss_hot, as committed | 8.1 | 15.24 | 7.69 (21) | 34.14 | 2.23 |

The added two points are 14 of the 21 VCO noise runs, about two thirds of that part: about 5 to
5.5 ngspice CPU-minutes more a corner at this load (a point took 140 to 150 s of ngspice in
these runs, 107 s in docs/notes/model-bench-cpu.md's run A). The DTC codes took 12.00 and 13.08
CPU-minutes in the two runs (9.7 in the clean-clone CI run of b7493ca): the load moves every
part. In run 1 the noise runs went from 434 s to 593 s after the start, after the DTC codes (433
s), as the one point did before; in run 2 from 247 s to 456 s, ended 52 s before the codes (508
s), so they no longer add to the wall time: against the old order the bench's wall time falls by
that chain (159 s in run 1) while its CPU rises. The Python part adds the R1 source
and the two scaled integrals a grid point (jitter_rows 13.4 s against 11.2 s on one parameter
file).
At ss_hot the tuning curves ended late (a band's run waited 250 s for one of the machine's
ngspice slots, two of which held study runs of docs/notes/vco-bias-noise.md), so the noise runs
went from 294 s to 481 s and ended 104 s after the DTC codes (377 s): there they still add to the
block runs' wall time, 46 s less than in the old order (the codes' end plus the chain). The
bench's end was the mismatch dies (one at a time, 5.47 ngspice CPU-minutes) and the rows after
them. The clean-clone CI run of cd14872 had the model bench at 25.9 / 26.4 / 25.7 minutes of
wall time (tt / ss_hot / ff_cold) with eight benches at once; these runs are not that load, and
the change was not run in a whole CI.

## What R1's noise in the loop model moved elsewhere

The loop model's seeded noise (model/loop.py, noise=True) now has R1's noise, and every run that
takes it sees it: the time-domain cross-check (above), and the logic bench, whose Plant runs with
noise=True on the committed parameter files. The other four sources' streams are unchanged (the
fifth takes the next child seed). In `signoff sim signoff/rudi.toml logic` at commit f66bc6f (run twice, the same figures) 4 of
the 249 runs missed, all at ss_hot and on the gain word against 0.5 %: rate_change[ss_hot,2,2]
-0.68 % and the three lms_gain runs at 14 + 96/256 and seed 3 at -0.51 to -0.53 %; the three
runs listed before (at commit 18e450b, without R1's noise) passed. tests/cases/logic_listed_misses.txt
and signoff/pending (logic_listed_misses) list the four. The rows of the model bench with noise
off (bandwidth, margin, cold start, relock, the trim rows) do not move: with noise off the fifth
stream is silent and adds 0.0 to vc1 (the cold start 3.344 us, relock 3.288 us and lowest
bandwidth 2.29587 MHz of the tt run's parameter file are the same to every digit with the loop
model before this change). The committed model/params/tt.json is older than these runs (its DTC
delays and PFD pulse differ slightly from this run's blocks), so its trim rows differ from the
run's (gain_error_pct 0.2486 against 0.2230 at tt) by the parameter file, not by this change.
