# Mismatch in ngspice 45 with the kit's BSIM-CMG model: delvtrand per instance

- Question: the kit has no mismatch models, so the phase-spacing bench must draw a threshold
  offset for every transistor itself. How is that applied per instance in ngspice 45 with the
  OSDI BSIM-CMG model (bsimcmg.osdi), and which way does it move the device?
- Finding: the compiled model carries `DELVTRAND` (with `U0MULT` and `IDS0MULT`) as an instance
  parameter. Written on an instance line, `N1 d g s b nmos_lvt l=20n nfin=4 delvtrand=0.02`, ngspice
  accepts it (no warning, no error in the log) and it moves the device as a threshold shift does:
  **delvtrand = +x lowers the threshold by x** (the current of a gate-source voltage larger by x in
  magnitude), for n and p devices alike.
- Check deck (operating point, tt models, 25 C; each device 4 fins, l = 20 nm, |Vds| = 0.35 V,
  |Vgs| = 0.35 V unless stated; drain currents in uA):

  | device | delvtrand 0 | +20 mV | -20 mV | delvtrand 0, \|Vgs\| 20 mV lower |
  |---|---|---|---|---|
  | nmos_lvt  | 23.895 | 30.293 | 18.126 | 18.126 |
  | pmos_lvt  | 17.112 | 21.680 | 13.099 | 13.099 |
  | nmos_slvt | 45.627 | 53.243 | 38.291 | 38.291 |
  | pmos_rvt  |  6.657 |  9.370 |  4.508 |  4.508 |

  delvtrand = -20 mV and a gate voltage 20 mV lower in magnitude agree to every printed digit.
  The deck, for a rerun (one line a device, each with its own drain and gate sources):

  ```
  delvtrand check
  .include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
  .temp 25
  vd_n d_n 0 0.35
  vg_n g_n 0 0.35
  Nn d_n g_n 0 0 nmos_lvt l=20n nfin=4 delvtrand=0.02
  vs_p s_p 0 0.7
  vd_p d_p 0 0.35
  vg_p g_p 0 0.35
  Np d_p g_p s_p s_p pmos_lvt l=20n nfin=4 delvtrand=0.02
  .control
  op
  print i(vd_n) i(vd_p)
  .endc
  .end
  ```
  (run with the project's .spiceinit lines: `osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi`.)
- Use: the phases bench (benches/phases.py) writes a copy of the cells' netlist for each fixed
  seed, with `delvtrand` on every transistor of the vco, the phase_buf and the bias cell drawn from
  numpy's `default_rng(seed)` as a Gaussian of sigma `vt_sigma` (20 mV, as the specification gives
  the mismatch; not scaled by device size). The draw's sign is random, so the direction found here
  matters only for reading a single device's draw.
