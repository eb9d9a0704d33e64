# loop: the DTC preset paired the wrong edges

- What broke: the DTC's code-0 and code-255 delays for the loop's gain preset came out negative
  ("bad edge times": the 4th out edge before the 4th div edge).
- Cause: `out` gives one more rising edge than div at power-up (the ramp latch settles with out
  high), so counting rising edges of each from t = 0 paired edges of different cycles.
- Fix: the delay is measured from the 4th div edge to the first out edge after it (`td` from the
  div edge's time).
