# vco: time step of the tuning-curve bench

The vco bench (benches/vco.py) runs trap with a maximum step of 2 ps. Check made on the schematic
(circuits/vco.sp with its 60 devices, phase_buf, bias, lanes), tt, band 7 (b2..b0 = 1, b3 = 0),
vctrl held at 0.35 V, 8 ns, frequency of ck0 from its 17 whole cycles between 3 and 8 ns:
1 ps maximum step 3.54202 GHz, 2 ps maximum step 3.54129 GHz, a difference of 0.73 MHz (0.02 %).
2 ps is kept; it halves the run time. (An earlier candidate of the ring gave 0.8 MHz the same way.)
Rechecked for the leaner bench (docs/notes/vco-bench-cpu.md): 1, 2 and 3 ps gave 3.528030,
3.527316 and 3.526164 GHz (tt, band 7, 0.35 V, 5 ns), and a 4 ps maximum step aborted; 2 ps stays.
