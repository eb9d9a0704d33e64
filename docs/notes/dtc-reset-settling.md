# dtc: the previous code moved the delay

- What broke: with the reset switch mpr at 8 rvt fins, the plate switches at 1 to 2 fins and the rail
  at 4 fins, code 0 after code 255 came 2.1 ps later than code 0 after code 0, and 255 after 255
  0.7 ps later than 255 after 0 (development deck of benches/dtc.py, tt, codes changed 2.3 ns after
  the div edge); the full bench's INL was 2.4 ps.
- Cause: the code change kicks the ramp node (up to vdd * C_array / Ctot = 0.16 V) while mpr holds it;
  a reset time constant near 250 ps left about 0.3 mV at the next ramp start, 1 ps of delay.
- Fix: mpr 16 lvt fins, rail mp0/mpe 8 fins, plate switches of bit 7 at 4 fins (binary below); the
  history effect fell under 0.05 ps on the same deck.
