# loop: the window opened on a loop still in its step's tail

- What broke: the loop bench judged lock over the last 50 reference cycles after 25 settling
  cycles from a 57 to 74 ps start, and the loop was still moving there: freq_error_ppm 42.7 (tt),
  21.0 (ss_hot), 68.0 (ff_cold) in the CI run of commit 30e8ecc, and rudi_ctrl's lock flag never
  rose (its window of 64 cycles and 4 good windows need 256 cycles; the run had 75).
- Cause: the phase-step response's slow tail. While the fast part of the response runs, the pump
  puts a charge on C1; that charge is a frequency offset that the loop then removes through the
  filter's zero (R1 C1 = 288 ns, about 72 reference cycles): the error crosses zero and creeps
  back over some hundred cycles, in the transistors and the model alike. Its size follows the
  step.

## What the bench does now (benches/loop.py)

1. The lock detector's window is written: WIN = 8 cycles (search tolerance at its reset, 4), a
   fourth write before CTRL direct. With 4 good windows (LOCK's reset) the flag can rise 32
   cycles after the pump's enable, once early has changed in a window. The controller's start
   is one reference cycle longer (the first compared edge at 33.5 ns, against 29.5).
2. The start error is aimed at 52 ps (at least 45 ps, MIN_START_ERROR_PS, is still required).
3. The slow-mode preset: vctrl at the pump's enable is offset so that the tail is not excited.
   The tail is linear in a vctrl offset at the enable (the loop is linear there); two runs of
   the model from this run's own parameters (offsets 0 and 1 mV) give the offset at which the
   model's mean error over cycles 40 to 80 is 0 (model/step.py slow_mode_offset), a third the
   trajectory with it. The pass starts vctrl with that offset (and places the reference earlier
   by the phase that the faster ring gains before the first compared edge); the model's
   trajectory for step_mismatch_pct starts with the same offset. Figures of the model, the
   parameter files of the last CI run (model/params/CORNER.json), a 52 ps start, the pump
   enabled one reference period before the first compared edge:

   | corner | DTC LSB | offset | cycles to stay within 3 LSB through 50: plain step | with the offset |
   |---|---|---|---|---|
   | tt | 2.13 ps | +0.339 mV | 80 | 30 |
   | ss_hot | 2.53 ps | +0.257 mV | 16 | 20 |
   | ff_cold | 1.60 ps | +0.555 mV | 101 | 43 |

   A scan of the offset (-0.2 to +0.8 mV in 0.05 mV) gave at best 22 (tt), 16 (ss_hot) and 36
   (ff_cold) cycles, but at offsets next to a cliff (tt 0.10 mV gives 22, 0.05 mV gives 64); the
   zero of the tail's mean sits in a flat part (tt 0.25 to 0.35 mV: 28 to 30 cycles; ff_cold
   0.50 to 0.60 mV: 40 to 44), where an error of the model's of 0.05 mV costs a few cycles.
4. The settling cycles are the model's: the first cycle from which its trajectory (with the
   offset) stays within SETTLE_LSB = 3 DTC LSB (the corner's measured LSB) through the window of
   50 (model/step.py settle_index), at least 10. The bench prints that count, the count without
   the offset, and fails when the transistor trajectory's mean over the window's first 10
   cycles is outside the band (window_open_mean_error_ps); it prints the mean over the window's
   last 10 cycles too (window_last10_mean_error_ps) and the lock flag's time.
