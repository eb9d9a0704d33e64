# dtc bench: the code changed before the slowest crossings' `out`

- What broke: bench dtc at the slow process's -20 C crossings (0.665 and 0.735 V), on the circuits
  of commit d46c42b (`signoff sim signoff/rudi.toml dtc --at temp=-20,105 --at vdd=0.665,0.735`),
  stopped with "trigger 2: out at 1.0529e-08 not before the code change at 1.0425e-08" and the
  same at triggers 5, 8, 13, 16: the high codes' `out` came up to 0.10 ns after the bench changed
  the code, so those runs gave no full scale and no INL. (The bias cell before gave 6.76 and
  7.32 uA there, the DTC's ramp 34 to 36 uA, and its full scale about 960 ps.)
- Cause: the bench's own timing. To save CPU it runs a trigger every 2.75 ns and changes the
  code a fixed 1.3 ns after each div edge, a time set when the latest `out` (code 255 at ss_hot)
  came 1.17 ns after div. In the product the code changes on the DTC's own output edge (the
  accumulator and the LMS are clocked by clk_fb, which is `out`: rtl/rudi_ctrl.sv), so a later
  `out` is served as long as it comes before the next div edge, some 4 ns on; the bench's fixed
  change time was the only limit, and it had no margin for the slow cold crossings. The bias cell
  of today leaves the slowest ramp at about 36.5 uA (the slow process, 8.11 uA from the cell and
  the DTC's mirror of 4.5), with code 255's `out` about 1.44 ns after div at ss_hot.
- Fix (benches/dtc.py): TRIGGER_MIN 2.75 -> 3.0 ns (12 clk periods at 4.0 GHz, 9 at 3.0 GHz) and
  CODE_AFTER 1.3 -> 1.6 ns. The next retiming edge then comes 1.525 ns (4.0 GHz) and 1.567 ns
  (3.0 GHz) after the code change, against 1.575 and 1.867 ns before: the reset's settling, which
  moved codes by 4.6 ps with 0.825 ns and by 0.047 ps at most with 1.575 ns at ss_hot (the bench's
  docstring), keeps about the time it had at 4.0 GHz. A run at 4.0 GHz holds 12 clk periods a
  trigger against 11 (some 9 % more time points); 3.0 GHz is unchanged in length. The check that
  `out` rises before the code change stays: a crossing whose `out` comes later still fails.
