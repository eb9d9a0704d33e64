# dtc: the ramp latch did not set

- What broke: a capacitive one-shot (q through 2 to 4 fF into the gate of one set NMOS, 15 to 20 kOhm
  to vss) gave a gate pulse of only 0.45 V; the set device pulled sb to 0.31 V against mrst, the nor
  that turns mrst off never switched, and sb returned high: no ramp (benches/dtc.py deck at tt).
- Cause: a differentiated pulse on a single gate is weak and short; the latch is ratioed (mrst holds
  sb high during the whole reset) and needs a full-strength pull-down for a few gate delays.
- Fix: a two-NMOS stack, one gate on q (full swing) and one on pk, qb delayed by 100 kOhm / 1 fF, so
  both gates are near vdd right after the retiming edge; the stack (4 + 4 fins) flips the latch.
