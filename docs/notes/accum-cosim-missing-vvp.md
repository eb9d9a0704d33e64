# accum: d_cosim run hung on a vvp file it could not open

- What broke: benches/cosim/accum_cosim.sp with the compiled file named `Rudi_Accum.vvp` (and
  `sim_args=["Rudi_Accum.vvp"]`) never finished; ngspice sat at no CPU use and had to be killed.
- Cause: ngspice lowers the case of the sim_args path, so Icarus looked for `rudi_accum.vvp`
  ("Unable to open input file"). d_cosim only warns (`mismatched XSPICE/co-simulator input counts:
  25/0`) and the transient then waits forever instead of failing.
- Fix: the compiled file is named in lower case (`rudi_accum.vvp`); benches/cosim/Makefile tests
  that it exists before ngspice starts, and check.py fails on "unable to open" or "mismatched
  xspice" in the log.
