# vco: the lowest frequency at ff_cold only 6 % inside its limit

**Status: attempt 1 below is not in the circuits.** circuits/vco.sp keeps the 72-fin unit. The
78-fin unit met both range rows with 12 % to spare, but the model run on it showed that the
loop's lowest bandwidth sits at a band's top (vctrl 0.50 V) whatever the unit, and that the
model rows' 10 MHz grid missed those tops; the rows now take every band's two ends too
(model/rows.py band_edge_grid), which gives 2.177 MHz at ff_cold with the 72-fin unit (9 % inside
2 MHz). The range margin and the bandwidth margin are one problem, through the loop's vctrl range
(its top is where the tuning gain collapses): the fix proposed below (the 78-fin unit with the
loop's range ending at 0.48 V) moves the VCO bench's range, the parameter files and the band
search's check together and was not made in the time of the run that found it. Both stand on
signoff/pending (wire2_resize).

- What broke: the vco bench (schematic, 1x wire loads) gave vco_f_min = 2.8179 GHz at ff_cold
  (band 15, vctrl 0.25 V) against the specification's 3.0 GHz: 6 % inside, where the project keeps
  every binding row at least 10 % inside its limit (2.70 GHz here). tt 2.369, ss_hot 1.882 GHz.
  The doubled-wire run moved it by about 0.2 % (0.15 fF a net against large devices), so the 1x
  figure is the one that binds.
- Cause: the band unit (72 fins of pmos_slvt l=40n, the 36-fin unit of the first ring doubled with
  the ring) was sized on the first ring, whose ff_cold band-15 bottom was 2.62 GHz; the doubled
  ring with its later footer changes (the always-on nmos_rvt footer, the smaller mirror) runs
  faster at ff_cold and the same unit left band 15 at 2.82 GHz.
- Constraint: a larger unit also lowers band 0's top at ss_hot, vco_f_max (4.738 GHz, to stay at or
  above 4.4 GHz), through the off-state capacitance of the 15 units band 0 still carries. From the
  device tables (Cgg at vgs = 0 about 0.3 of the on-state average) and the 72-fin curves, with the
  period linear in the band's fins: band 15 at ff_cold needs +5.2 % of unit for 2.70 GHz, and
  band 0 at ss_hot reaches 4.4 GHz at about +9 to +14 %: 76 to 82 fins. Sizing arithmetic in
  circuits/vco.sp's header.

## Attempts (vco bench, schematic; `taskset -c 2-7 signoff sim signoff/rudi.toml vco --corner C`)

| # | unit (b0..b3 fins) | corner | f_min GHz | f_max GHz | least overlap | lock band, vctrl | gain at lock | VCO power |
|---|---|---|---|---|---|---|---|---|
| before | 72, 144, 288, 576 | tt / ss_hot / ff_cold (range: last whole run; lock point, gain, power: the earlier header's table) | 2.369 / 1.882 / 2.818 | 6.275 / 4.738 / 8.156 | 36.9 / 32.4 / 27.2 % | 7 / 3 / 11 | 2.01 / 1.75 / 1.87 GHz/V | 0.75 / 0.50 / 1.19 mW |
| 1 | 78, 156, 312, 624 | ff_cold | 2.6326 | 7.778 | 25.39 % | 10, 0.411 V | 1.730 GHz/V | 1.223 mW |
| 1 | 78, 156, 312, 624 | ss_hot | 1.7588 | 4.5063 | 30.85 % | 2, 0.350 V | 1.880 GHz/V | 0.489 mW |
| 1 | 78, 156, 312, 624 | tt | 2.215 | 5.9733 | 35.31 % | 6, 0.360 V | 2.016 GHz/V | 0.756 mW |

Attempt 1 meets the aim on both range rows: vco_f_min 12.2 % inside 3.0 GHz at ff_cold, vco_f_max
12.7 % inside 4.0 GHz at ss_hot (the lowest corner), least overlap 25.4 % at ff_cold (band 0 to 1,
the widest step). Every curve rises at every step (nonmonotonic_steps = 0) and both starts from
rest end in the eight-phase mode at every corner (start_worst_deg 0.07 ff_cold, 0.11 ss_hot,
0.07 tt). No second attempt was needed. The first ss_hot run of attempt 1 passed the bench's
30-minute limit on a loaded machine (its ngspice runs waited for the machine-wide slots) after 15
of the 16 sweep bands, which agree with the rerun's to the third decimal of a GHz (band 0 top
4.506 GHz); the rerun finished in 10 minutes of wall time.

## The loop model at ff_cold (bench model, parameters from the corner's schematic block runs)

`taskset -c 2-7 signoff sim signoff/rudi.toml model --corner ff_cold`, 78-fin unit:
bandwidth_mhz 2.1857 (lowest) and 3.6391 (highest), phase_margin_deg 57.48, jitter_ps 2.347,
cold_start_us 3.02, relock_us 3.016, spur_dbc -54.99, gain_error_pct 0.415. The last whole run
(72 fins) gave 2.2065 / 3.6156 MHz, 57.73 deg, 2.388 ps, 3.016 us, 2.852 us, -57.09 dBc and 0.2416 %.

- The lowest bandwidth sits at a band's top (band 13 at 3.210 GHz, vctrl 0.499 V, Kvco
  0.91 GHz/V), where the tuning footer gains least. The sampled linear loop of model/linear.py
  evaluated at every band's exact top (vctrl 0.50 V) on the measured curves gives that floor with
  either unit: 2.177 MHz (band 12) with 72 fins and 2.170 MHz (band 13) with 78. The 72-fin row
  read 2.2065 only because no 10 MHz grid frequency fell on a band's top; the unit does not move
  the floor. It is 9 % inside the 2 MHz limit, under the 2.2 MHz the project aims at.
- What would lift it (no loop filter or pump change; not done here): end the loop's vctrl range
  lower. The same calculation with the loop range 0.25..0.48 V gives a lowest bandwidth of
  2.42 MHz (phase margin 59.8 deg, highest 3.64 MHz); with 0.25..0.475 V, 2.52 MHz. On the
  attempt-1 curves (monotone cubic between the sweep points) 0.25..0.48 V leaves the least
  overlap at 20.6 % (ff_cold) and 26.4 % (ss_hot) and ss_hot's highest frequency at 4.476 GHz,
  still at least 10 % inside both limits. These are figures of the model's own functions and an
  interpolation of the measured curves, not bench runs. The change would be benches/vco.py's VHI
  and VCTRL (the model bench writes loop_vctrl_v into the parameter file from them), the
  parameter files regenerated, and a check that the band search never leaves the loop in a band
  that needs vctrl above the new end.
- gain_error_pct rose from 0.24 to 0.415 % (17 % inside 0.5). Its worst trim point is now
  13+64/256 (gain word 189.14 against 188.36, from -5 %); in the doubled-wire whole run's ff_cold
  model bench (72 fins) that point gave 0.15 % and the worst was 12+128/256 at 0.24 %. The cause
  at 13+64/256 was not analysed.
