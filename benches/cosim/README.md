# benches/cosim: rudi_accum under ngspice d_cosim (Icarus)

A small demonstration deck, not a sign-off bench: it loads the compiled fraction accumulator
(rtl/rudi_accum.sv) into ngspice 45 through the XSPICE `d_cosim` code model with Icarus Verilog,
clocks it from a pulse source, and checks that n and code step as the accumulator's pipeline says.
It is the template for the logic in the closed-loop deck.

## Run

```
make -C benches/cosim                 # build, run ngspice, check; writes build/cosim/
make -C benches/cosim RUN=$PWD/build/mydir   # another run folder
```

`check.py` prints one row per clock (n, code and the reference values) and
`cosim_mismatches = <count>`; it exits non-zero on a mismatch, a missing output file, or a log
that holds "error", "aborted", "timestep too small", "unable to open" or "mismatched xspice".
Last run here (this deck, 19 clocks after reset, frac = 80, nint = 14, gain = 200):
`cosim_mismatches = 0`, n = 14 14 14 15 14 14 15 ..., code = 0 63 125 188 50 113 175 ...

## Build of the Icarus module

```
iverilog -g2012 -o rudi_accum.vvp rtl/rudi_accum.sv
```

The plain `iverilog -o` output (a vvp file) is what `sim_args` names; no VPI or .so is built for the
design. ngspice's d_cosim loads `ivlng.so` for `simulation="ivlng"`, which runs the vvp file through
Icarus's `libvvp.so` and its VPI module `ivlng.vpi`; all three are in ngspice's library folder
(lib/ngspice/ of the ngspice install) here, so the .model line needs no `lib_args`.
The module needs a `timescale` (rtl/rudi_accum.sv has `timescale 1ps/1ps`).

## Syntax that worked (ngspice 45, Icarus 13.0)

```
* the logic: one input vector, one output vector, then `null` for the (absent) inout vector
aacc [d_clk d_rst_n d_en d_f7 ... d_f0 d_i4 ... d_i0 d_g8 ... d_g0]
+    [d_n4 d_n3 d_n2 d_n1 d_n0 d_c7 ... d_c0] null accum
.model accum d_cosim simulation="ivlng" sim_args=["rudi_accum.vvp"] delay=1p

* analog to digital (clock and the constant words)
aadc [clk rst_n hi lo ...] [d_clk d_rst_n d_en ...] a2d
.model a2d adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)

* digital to analog into the loads
adac [d_n4 ... d_c0] [n4 ... c0] d2a
.model d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)
```

- `sim_args` is the vvp file's path, relative to ngspice's working folder. `delay` is d_cosim's output
  delay (the default is not zero: set it).
- The clock comes from `pulse(0 {vdd} 2n 20p 20p 1.98n 4n)` through 1 kohm into 1 fF, then the
  adc_bridge. The bridge adds up to one time step of jitter: no critical analog edge goes through it.

## Facts checked here by experiment

- **Bit order.** A probe module `input [3:0] din; output [7:0] dout = {4'b0001, din}`, with nodes
  `[a0 a1 a2 a3]` in and `[o0 .. o7]` out and only a0 driven high, gave o3 and o4 high: the first
  node of a list is the vector's most significant bit, in and out (a0 = din[3], o0 = dout[7]).
  The accumulator's deck confirms it for all 25 inputs and 13 outputs (any other order would put the
  clock on a constant bit and give no steps, or wrong words).
- **Port order of rudi_accum** (first node first):
  in `[clk rst_n dtc_en f7..f0 i4..i0 g8..g0]` = din[24:0];
  out `[n4..n0 c7..c0]` = dout[12:0].
- **adc_bridge thresholds.** With `in_low=0.2 in_high=0.5` and 200 ps clock edges the accumulator
  stepped twice per clock edge (code 0 63 188 113 38 ..., every second residue): the unknown state
  between the thresholds counts as two posedges (0 -> x, x -> 1). With `in_low = in_high` it steps once.
- **Lower case.** With the vvp file named `Rudi_Accum.vvp` and `sim_args=["Rudi_Accum.vvp"]`,
  Icarus reported `rudi_accum.vvp: Unable to open input file`: ngspice lowered the path. Name the
  compiled file in lower case. (Whether an absolute path's folders are lowered too was not tried:
  keep the whole path in lower case or relative.)
- **A missing vvp file does not stop ngspice.** d_cosim only warns
  (`mismatched XSPICE/co-simulator input counts: 25/0`) and the run then hung with no CPU use; the
  Makefile tests that the file exists before ngspice starts, and check.py fails on that warning.

## Files

- accum_cosim.sp: the deck (writes accum_cosim.dat with wrdata)
- check.py: reads the run's log and data, compares with the pipeline's reference, prints the figure
- Makefile: build, run, check
