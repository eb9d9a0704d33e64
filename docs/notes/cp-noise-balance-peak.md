# Pump noise: the balance loop's peak, a third term of the fit

- **What stopped.** With the self-balanced pump (circuits/cp.sp, the balance amplifier setting
  the pmos sources' gate pb through rz and ccomp), bench model stopped in benches/noise_cp.py:
  white + flicker / f fitted the pump's output noise (.noise, schematic, tt) only within 77 %
  (code 1 at 0.375 V) and 81 % (code 0 at 0.35 V) over 1 kHz to 100 MHz, against the 35 % bound.
  The same figures came back here from cp_noise alone (a script calling benches/noise_cp.py
  cp_noise with the tt header and cell netlist that `signoff sim signoff/rudi.toml model
  --corner tt` writes, on tree h-noise at commit da1ddd6, not committed).
- **Cause.** The spectrum has a third part. At code 1, 0.375 V it is 1.18e-20 A^2/Hz at 1 kHz
  (flicker), flat at 6.34e-22 to 6.39e-22 from 1 to 4 MHz (white), then rises as about f^2 to 3.49e-21 at
  158 MHz (5.5 times the white level), and falls above it (2.19e-21 at 398 MHz, 5.88e-22 at
  1 GHz). That peak is the balance loop's (pb's and xj's integrators through rz and ccomp,
  circuits/cp.sp): in the deck pb and xj of the pumping copy follow the idle copy's (epbn,
  exjn), so the idle copy's loop noise reaches the output through pb; no run here isolates
  that path. The centre rises with the code's current, as the loop gain gm(pair) x gm(sources)
  does with the sources' current (147 to 189 MHz from code 0 to 3, table below). White + flicker fitted over 1 kHz to 10 MHz alone hold within 6.0 % (code 1,
  0.375 V) and 8.6 % (code 0, 0.35 V); the peak's low skirt up to 100 MHz made the 77 and 81 %.
- **The third term.** S_i(f) = white + flicker / f + peak / (1 + Q^2 (f / f0 - f0 / f)^2):
  the power response of a second-order band-pass of centre f0, quality factor Q (-3 dB
  bandwidth f0 / Q) and peak density `peak`: |H|^2 of the band-pass section
  H(s) = (w0 / Q) s / (s^2 + (w0 / Q) s + w0^2), a second-order loop's resonance (f^2 below f0,
  1 / f^2 above it), read by its centre, Q and peak, and its integral is the familiar noise
  bandwidth, pi f0 / (2 Q). Fitted Q comes out at 0.41 to 0.55 (below 0.5 the band-pass has
  two real poles): a broad peak.
  benches/noise_cp.py fit_white_flicker_peak fits the three terms by least squares on the
  relative error (white, flicker, peak >= 0 for each f0 and Q; f0 and Q from a grid and
  Powell's method), refuses a fit worse than 35 % (FIT_TOL, unchanged) over 1 kHz to 500 MHz
  (CP_FIT_BAND, three times past the peak), and from 500 MHz to the sweep's end (1 GHz, as
  before) refuses a fit that falls more than 35 % below the spectrum.
- **Why not to 1 GHz.** Above 500 MHz the pump's own white noise falls (at 1 GHz the whole
  spectrum, 5.88e-22, is below the 6.3e-22 white level): none of the three terms models that,
  and the three fitted to 1 GHz came within 44 % (code 1, 0.375 V) and 33 % (code 0, 0.35 V);
  a minimax fit to 1 GHz reaches 22 % only by setting the white level 21 % below the measured
  one from 1 kHz to 10 MHz, where the loop passes the pump's noise. With the band to 500 MHz
  the fit exceeds the spectrum above it (by +17 % at 631 MHz, +36 % at 794 MHz and +66 % at
  1 GHz, code 1), an upper estimate there.
- **Figures** (schematic .noise, tt, the pump beside its idle copy as benches/noise_cp.py builds
  it; the same script as above on commit a5829ee, and bench model's own run at its lock point):

  | code, vctrl | white (A^2/Hz) | flicker (A^2) | peak (A^2/Hz) | f0 (MHz) | Q | fit |
  |---|---|---|---|---|---|---|
  | 0, 0.350 V | 3.914e-22 | 7.242e-18 | 2.015e-21 | 146.9 | 0.415 | 3.5 % |
  | 0, 0.375 V | 3.958e-22 | 7.323e-18 | 2.060e-21 | 149.9 | 0.415 | 3.4 % |
  | 1, 0.250 V | 5.844e-22 | 1.048e-17 | 2.575e-21 | 146.2 | 0.461 | 1.7 % |
  | 1, 0.375 V | 6.260e-22 | 1.122e-17 | 2.897e-21 | 165.6 | 0.459 | 0.9 % |
  | 1, 0.388 V (bench model's lock point) | 6.292e-22 | 1.128e-17 | 2.928e-21 | 167.3 | 0.459 | 0.9 % |
  | 1, 0.500 V | 6.447e-22 | 1.156e-17 | 3.070e-21 | 177.1 | 0.457 | 0.8 % |
  | 2, 0.375 V | 9.494e-22 | 1.588e-17 | 3.779e-21 | 177.2 | 0.502 | 2.4 % |
  | 3, 0.375 V | 1.251e-21 | 2.127e-17 | 4.750e-21 | 188.6 | 0.546 | 3.1 % |

- **In the jitter estimate.** model/noise.py takes the peak as the pump's white and flicker
  terms are taken: S_i on_fraction through (2 pi f_out)^2 |T|^2 / (Icp fref)^2, integrated over
  the row's 10 kHz to 100 MHz (cp_terms_ps gives the pump's share by term; the peak counts with
  the white parts in the device-noise sensitivity, being the loop's shaping of device noise
  far above the flicker corner). The loop low-passes it (T falls above its few-MHz bandwidth)
  and the row's band ends below f0, so only the low skirt counts. This is an upper estimate, as
  the flicker term's is: gating the pump's noise by pulses of width w at fref gives about
  on_fraction^2 times a slow or narrow spectrum and its aliases (fref - f0 lands at 61 to
  103 MHz for tt's codes), against on_fraction times it for a white one. The loop model's
  seeded noise (model/loop.py, the time-domain cross-check) carries the white and flicker
  terms only.
- **Parameter file.** noise.cp holds s_i_peak_a2_hz, f_peak_hz, q_peak and fit_err beside
  the two terms. model/loop.py check_params reads a file with none of the three peak keys (the
  committed model/params files, from the clean-clone CI run of 411a474 (commit ef5ba91),
  before the self-balanced pump, whose pump had no balance loop) as a pump without the peak, and refuses a file with some of them and not all,
  or a garbled one. tests/test_noise_cp_peak.py holds the fit's known answers, the hand
  integral and these cases.
- **Bench model at tt** (`taskset -c 6 signoff sim signoff/rudi.toml model --corner tt --out
  build/model_tt`, tree h-noise at commit e00fb13, schematic blocks, model rows): every row it
  reads met; bench_minutes 19.37 (19.4 minutes from start to end of the command), block runs
  18.6 minutes, ngspice 16.77 and python 0.88 CPU-minutes. The pump at its lock point (band 7,
  code 1 at 0.388 V, on-fraction 0.0087 from a 34.7 ps pulse): white 6.292e-22 A^2/Hz, flicker
  1.128e-17 A^2, peak 2.928e-21 A^2/Hz at 167.3 MHz, Q 0.459, fitted within 0.9 %. jitter_ps
  1.9169 (worst of 83 points: band 7 at 3.330 GHz, vctrl 0.250 V); by source ref 0.199, dtc
  0.327, cp 0.400, vco 1.795, lpf 0.383 ps; the pump's share by its terms white 0.3899, flicker
  0.0624, peak 0.0608 ps, so the peak is 2.3 % of the pump's variance and 0.1 % of the total's
  (1.9159 ps without it). jitter_white_x2_ps 2.4323, jitter_flicker_x4_ps 2.7637; the
  time-domain cross-check (white and flicker of the pump only) 1.534 ps against 1.522 ps from
  the PSDs over 30 kHz to 100 MHz. Beside them: bandwidth 2.0214 to 4.3543 MHz, phase margin
  64.97 deg, cold start 3.396 us, relock 3.244 us, spur -41.478 dBc, gain error 0.1819 %, early
  threshold -0.369 ps, hold level 0.357 V. The same command on commit a5829ee stopped at its
  30-minute limit with its block runs unfinished (20.3 ngspice CPU-minutes done): other runs'
  simulator processes shared core 6 then (one of them allowed on cores 6 and 7).
