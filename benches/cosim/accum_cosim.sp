* rudi_accum under d_cosim (Icarus): a small demonstration deck, not a sign-off bench.
* A 250 MHz pulse source through a source resistor clocks the accumulator (frac = 80/256,
* nint = 14, gain = 200); its n and code outputs drive 1 fF loads through dac_bridges.
* Build and run: see README.md (make -C benches/cosim).

* ---- options ----
.option method=trap
.param vdd=0.7

* ---- sources: clock through a source impedance, reset, constant words ----
vclk clk_src 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
rclk clk_src clk 1k
cclk clk 0 1f
vrst rst_n 0 pwl(0 0 5n 0 5.02n {vdd})
vhi hi 0 {vdd}
vlo lo 0 0

* ---- analog to digital: in_low = in_high, so no edge passes through an unknown state ----
* node order = din[24] .. din[0]:
*   clk rst_n dtc_en f7..f0 (80 = 0101_0000) i4..i0 (14 = 01110) g8..g0 (200 = 0_1100_1000)
aadc [clk rst_n hi
+     lo hi lo hi lo lo lo lo
+     lo hi hi hi lo
+     lo hi hi lo lo hi lo lo lo]
+    [d_clk d_rst_n d_en
+     d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+     d_i4 d_i3 d_i2 d_i1 d_i0
+     d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0] a2d
.model a2d adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)

* ---- the logic: din[24:0] in, dout[12:0] out (first node = most significant bit) ----
aacc [d_clk d_rst_n d_en
+     d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+     d_i4 d_i3 d_i2 d_i1 d_i0
+     d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0]
+    [d_n4 d_n3 d_n2 d_n1 d_n0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] null accum
.model accum d_cosim simulation="ivlng" sim_args=["rudi_accum.vvp"] delay=1p

* ---- digital to analog: 20 ps edges into 1 fF loads ----
adac [d_n4 d_n3 d_n2 d_n1 d_n0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+    [n4 n3 n2 n1 n0 c7 c6 c5 c4 c3 c2 c1 c0] d2a
.model d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)
cn4 n4 0 1f
cn3 n3 0 1f
cn2 n2 0 1f
cn1 n1 0 1f
cn0 n0 0 1f
cc7 c7 0 1f
cc6 c6 0 1f
cc5 c5 0 1f
cc4 c4 0 1f
cc3 c3 0 1f
cc2 c2 0 1f
cc1 c1 0 1f
cc0 c0 0 1f

* ---- run: 20 clock cycles; probes written for check.py ----
.control
set num_threads=1
tran 2p 82n 0 5p
wrdata accum_cosim.dat v(clk) v(n4) v(n3) v(n2) v(n1) v(n0) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
