# vco: first cut too weak for the jitter row

- What broke: the first ring (4-fin inverters, 4-fin band unit) drew 0.036 mW at ss_hot and 0.063 mW
  at ff_cold at the lock point (vco bench, schematic). With an assumed ring figure of merit of
  -157 dBc/Hz (a typical value for rings, not measured here), that power gives about -72 dBc/Hz at
  1 MHz from 3.6 GHz and, above a 4 MHz loop bandwidth, an estimated 8 ps rms: over the 5 ps row on
  its own.
- Cause: every node was a few fF driven by about 50 uA of ring current in all.
- Fix: every ring device, band capacitor and footer device scaled by 8 in fins (eight times the
  current and capacitance; the frequencies rose somewhat as the fixed wire and buffer loads weighed
  less, and the band unit was then set to 36 fins, the footers re-sized, docs/notes/vco-gain-spread.md).
  The lock-point power is now 0.25 to 0.53 mW over the corners (vco bench). The jitter row itself
  is the model's estimate from .noise and the ISF.
