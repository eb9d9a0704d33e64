# dtc: integer mode depended on power-up and on c

- What broke: a first integer mode (en = 0 froze the code plates at vss, a 255 Cu plate stepped in
  their place) gave 490 ps instead of the code-0 delay of 779 ps on the first trigger after start-up
  and 0.6 to 1.2 ps between c = 0 and c = 255 later (integer-mode run of benches/dtc.py, tt).
- Cause: with the plate rail cut, the plates of code-0 bits floated during reset; the reset of the
  ramp node kicked them up and their pmos could only bleed them to |Vtp|, a charge that depends on c.
- Fix: integer mode is now a bypass: mbx1/mbx2 reset the ramp latch as soon as `out` has fallen,
  so `out` rises a fixed delay after the retiming edge (136.5 ps at tt, spread 0.025 ps over
  c = 0, 255). A first bypass that forced the comparator output high raced the nor and gave no edge.
- Superseded: integer mode is now the code-0 ramp with the code ignored (docs/notes/dtc-int-mode-step.md).
