* lanes.sp: the loads that the clock outputs see in the benches (not part of the IP).
*
* lane_in vdd vss in: one lane's clock input: the clock wire to the lane, as 5 fF to vss scaled by
*   {cscale}, and the lane's input inverter (rvt l=20n, 4 fins each), whose output net o carries
*   {cwire}.
* clk_in_load vdd vss in: the divider's and the DTC's clock inputs on ckd (the phase buffer's clock
*   chain, od), as one inverter input with the same gate fins as those inputs: circuits/mmd.sp has
*   4 pmos and 4 nmos fins on clk (its two TSPC flops), circuits/dtc.sp 2 pmos and 3 nmos fins (its
*   retiming flop), so pmos 6 fins and nmos 7 fins (rvt l=20n), plus 2 fF ({cscale}) for the route
*   from the phase buffer to those two blocks inside the macro (circuits/rudi.sp carries the same
*   2 fF on ckd); its output net o carries {cwire}.
* Each output o also carries cnext, 1 fF ({cscale}): the next stage behind the input inverter (a
*   gate of a few fins and its wire). Without it o carried only {cwire}, the node with the least
*   capacitance in every deck that holds the lanes, and Newton diverged there first at larger time
*   steps (bench phases at ff_cold, seed 2 at 3.0 GHz: 'timestep too small' at 1.99 ns with o at
*   {cwire} alone, a full run with 1 fF; docs/notes/lanes-next-stage.md).
* This file is .included by the benches directly (not through signoff's netlist), so its devices are
* written with the N prefix that the OSDI models need.

.subckt lane_in vdd vss in
cwire_lane in vss {5f*cscale}
Np o in vdd vdd pmos_rvt l=20n nfin=4
Nn o in vss vss nmos_rvt l=20n nfin=4
co o vss {cwire}
cnext o vss {1f*cscale}
.ends lane_in

.subckt clk_in_load vdd vss in
cwire_clk in vss {2f*cscale}
Np o in vdd vdd pmos_rvt l=20n nfin=6
Nn o in vss vss nmos_rvt l=20n nfin=7
co o vss {cwire}
cnext o vss {1f*cscale}
.ends clk_in_load
