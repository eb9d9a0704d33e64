# cp: up/dn mismatch 2.05 % at ss_hot, vctrl 0.50 V (the error amplifier's systematic offset)

- What broke: benches/blocks.py (schematic) gave the pump's worst |up - dn| / mean over vctrl
  0.20 .. 0.50 V at ss_hot of 2.051 % (code 0) and 1.919 % (code 1, the loop's), both at 0.50 V,
  over the project's 1.8 % rows blk_cp_mismatch_c0/c1; codes 2 and 3 gave 1.395 % and 1.092 %.
  tt and ff_cold were under 0.6 %.
- Cause: not the pmos sources' headroom as such, but the replica loop's error amplifier (pair
  mna/mnb nmos_rvt, tail mnt, pmos_lvt mirror load mpla/mplb), a five-transistor amplifier whose
  systematic offset is about (pb - oa) / gain. The output pb sits where the pmos sources need
  it (ss_hot, code 1: 0.438 / 0.425 / 0.380 V at vctrl 0.20 / 0.35 / 0.50 V); the diode node oa
  follows the amplifier's current, which follows vctrl because the rvt pair leaves the tail
  little drain voltage (ot 1 / 36 / 143 mV, tail 0.19 / 4.5 / 10.1 uA at the same points): oa
  0.537 / 0.382 / 0.314 V. With a gain gm/(gds(mnb) + gds(mplb)) of 48 / 27 / 16 the replica's
  midpoint rep came out 3.6 mV below vctrl at 0.20 V and 4.4 mV above it at 0.50 V (DC points,
  ss_hot, code 1). At 0.50 V the pmos source has about 95 mV across it (vdd - pd) and is near
  triode, so each mV of rep - vctrl puts up about 0.39 % above dn (0.15 %/mV at 0.20 V, where the
  nmos side is short of headroom); this slope comes from two sweep variants with opposite offsets.
- Sizing sweeps (all at ss_hot, schematic): a scratch copy of the bench's pump_currents deck (same
  cells, bias, lg_drv drivers, two pumps, 2.5 mV DC steps), worst over 0.20 .. 0.50 V on every
  2.5 mV point (the bench reads 25 mV points; the base reproduced the bench's 2.051 / 1.919 % for
  codes 0 / 1 and its tt and ff_cold figures to the printed digit). Codes 0 / 1 / 2 / 3, in %:

  | variant (what differs from the base) | c0 | c1 | c2 | c3 |
  |---|---|---|---|---|
  | base: mirror load lvt 2 fins, tail 4, pair rvt 4 | 2.051 | 1.919 | 1.478 | 1.107 |
  | load lvt 3 fins (chosen) | 0.899 | 0.738 | 0.770 | 0.711 |
  | load lvt 4 fins | 0.813 | 0.784 | 0.870 | 1.146 |
  | load lvt 5 fins | 0.887 | 0.866 | 0.961 | 1.444 |
  | load lvt 6 fins | 0.958 | 0.943 | 1.047 | 1.656 |
  | load slvt 2 fins | 1.368 | 1.389 | 1.544 | 1.550 |
  | load slvt 4 fins (offset reversed, -15 mV at 0.20 V) | 2.326 | 2.423 | 2.697 | 2.785 |
  | tail 2 fins | 0.651 | 0.602 | 0.667 | 1.025 |
  | tail 3 fins | 1.168 | 1.015 | 0.779 | 0.601 |
  | tail 8 fins | 7.192 | 6.901 | 5.744 | 3.942 |
  | pair lvt | 4.760 | 4.509 | 3.428 | 2.304 |
  | pair lvt, tail 8 fins | 30.47 | 23.98 | 17.11 | 11.72 |
  | pair 8 fins | 2.114 | 2.023 | 1.579 | 1.181 |
  | pair 8 fins, load 4 fins | 0.524 | 0.522 | 0.577 | 1.022 |
  | pair 6 fins, load 3 fins | 0.908 | 0.758 | 0.600 | 0.586 |
  | pair 8 fins, load 3 fins | 0.914 | 0.769 | 0.599 | 0.552 |
  | pair 6 fins, load 4 fins | 0.625 | 0.616 | 0.681 | 1.057 |
  | tail 2 fins, load 3 fins | 0.749 | 0.710 | 0.787 | 1.506 |
  | pmos sources and replica x1.5 (48/12/24, 12/3/6 fins) | 2.942 | 3.160 | 2.973 | 2.356 |
  | the same, load 3 fins | 1.657 | 1.746 | 1.557 | 1.228 |

  More pmos fins (lower density) make it worse: pb must sit higher, further from oa. The same
  sweep at tt and ff_cold for load 3 fins: 0.249 / 0.282 / 0.321 / 0.365 % and 0.155 / 0.162 /
  0.172 / 0.182 %.
- Fix: mpla, mplb pmos_lvt l=40n 3 fins (2 before; about 1.7 uA a fin at vctrl 0.50 V, ss_hot,
  against 2.5): oa 0.352 V against pb 0.383 V at 0.50 V, rep 1.7 mV above vctrl. It has the lowest
  worst case over the four codes of the single-device changes, keeps the amplifier's current
  (its speed against the switching kicks) and the device count (65). The 2-fin tail (0.65 % at
  codes 0 to 2 but 1.03 % at code 3) halves the amplifier's current; pair 8 / load 4 changes four
  devices for a worst of 1.02 %.
- Attempt 1 (the fix), benches/blocks.py through signoff, schematic, before -> after:
  - cp_mismatch_pct codes 0 / 1 / 2 / 3: tt 0.389 / 0.441 / 0.504 / 0.577 -> 0.249 / 0.282 /
    0.321 / 0.365 %; ss_hot 2.051 / 1.919 / 1.395 / 1.092 -> 0.899 / 0.714 / 0.770 / 0.711 %
    (at 0.50, 0.50, 0.20, 0.20 V); ff_cold 0.147 / 0.153 / 0.161 / 0.171 -> 0.155 / 0.162 /
    0.172 / 0.182 %. All under 1.62 % (10 % inside the 1.8 % rows).
  - Icp (mean of up and dn at 0.35 V) codes 0 / 1 / 2 / 3: tt 43.37 / 54.03 / 64.61 / 75.10 ->
    43.37 / 54.02 / 64.60 / 75.09 uA; ss_hot 45.33 / 56.28 / 67.04 / 77.61 -> 45.31 / 56.25 /
    67.01 / 77.56 uA; ff_cold 47.14 / 58.78 / 70.36 / 81.87 -> 47.14 / 58.78 / 70.35 / 81.86 uA.
  - pfd_q0_fc: tt -0.0217 -> -0.0222, ss_hot +0.0144 -> +0.0116, ff_cold +0.0357 -> +0.0355 fC;
    pfd_lock_ps +0.29 -> +0.31, -0.54 -> -0.46, -0.39 -> -0.38 ps.
  - cp_first_pulse_pct m100 / p100: tt +0.098 / -0.028 -> +0.098 / -0.026, ss_hot +0.078 / -0.050
    -> +0.080 / -0.045, ff_cold +0.090 / -0.017 -> +0.090 / -0.017 %.
  - cp_hold_settle_ns unchanged: 1425 (tt), 2520 (ss_hot), 804 (ff_cold); cp_hold_v unchanged.
- Not run: the closed-loop (loop), model and doubled-wire benches with this change.
