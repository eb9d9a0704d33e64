* RUDI: the analog macro of the 3.0 to 4.0 GHz fractional-N clock, every block as transistors.
*
*   ref --> pfd --up,upb,dn,dnb--> cp --vctrl--> vco --p0..p7--> phase_buf --> ck0..ck7 (lanes)
*            ^  |                   ^   |         ^                 |
*         fb |  +-- early           ib  lpf       | band0..3, ib     | ckd (its own chain from p0)
*            |                                                      v
*           dtc <-- code0..7, dtc_en ------------------------ mmd (clk = ckd, N = n4..n0)
*            ^  clk = ckd                                            |
*            +------------------------- div -----------------------+
*   bias --> ib_cp (cp), ib_dtc (dtc), ib_vco (vco)
*
* Not a cell of its own: the loop benches .include it after the cells' netlist.
*
* Ports, refined from the block list: `fb` (the DTC's output, the feedback edge at the PFD) takes
* the place of `div` as the edge that leaves the macro for the logic. The logic is clocked by it,
* so it changes the DTC code right after the ramp that used it has ended, and the divider ratio
* one reference period before the divider takes it; counting fb edges counts divider cycles, as
* the band search needs.
*   vdd vss            supply
*   ref                250 MHz reference, after the reference receiver of the bench or the pad
*   band0..band3       VCO band (band3 the MSB; a higher code is a lower band)
*   n0..n4             divider ratio N = 12..17 (n0 the LSB)
*   code0..code7       DTC code (code0 the LSB)
*   dtc_en             1: fractional mode with the DTC; 0: integer mode, the DTC bypassed at a fixed delay
*   cp_en              1: the charge pump pumps; 0: both currents held idle, in series through
*                      the pump's joined node (its sources, bias and balance loop keep running)
*   hold               1: vctrl parked at the pump's preset level (band search); the pump idles
*   icp0, icp1         the pump-current code (icp1 the MSB): Icp = I0 x {1, 1.25, 1.5, 1.75}; the
*                      logic sets it from the divider ratio (ICP_BY_NINT, code 1 at every ratio)
*   bal0..bal5         the pump's up/down balance trim (bal5 the MSB): code 32 (bal5 = 1, the
*                      rest 0) is the nominal balance, each code about 0.5 % of the current
*                      on the up side (circuits/cp.sp). The logic does not drive it yet: the
*                      benches hold it at 32 through the logic's drivers
*   bias_en            1: the bias reference runs
*   fb                 the feedback edge (to the logic's clock)
*   early              1 when the feedback edge came before the reference edge (lock detector, LMS sign);
*                      it settles a few gate delays after the earlier edge of the pair and holds
*                      for the rest of the cycle: take it on the falling reference edge
*   ck0..ck7           the eight phases, 0 .. 315 degrees, to the lanes
*
* Every net local to the macro carries the corner's wire load {cwire}.
.subckt rudi vdd vss ref band0 band1 band2 band3 n0 n1 n2 n3 n4
+ code0 code1 code2 code3 code4 code5 code6 code7 dtc_en cp_en hold icp0 icp1
+ bal0 bal1 bal2 bal3 bal4 bal5 bias_en fb early
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
xbias  vdd vss bias_en ib_cp ib_dtc ib_vco bias
xpfd   vdd vss ref fb up upb dn dnb early pfd
xcp    vdd vss up upb dn dnb cp_en hold icp0 icp1 bal0 bal1 bal2 bal3 bal4 bal5 ib_cp vctrl cp
xlpf   vctrl vss lpf
xvco   vdd vss vctrl band0 band1 band2 band3 ib_vco p0 p1 p2 p3 p4 p5 p6 p7 vco
xbuf   vdd vss p0 p1 p2 p3 p4 p5 p6 p7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ckd phase_buf
xmmd   vdd vss ckd n0 n1 n2 n3 n4 div mmd
xdtc   vdd vss div ckd dtc_en code0 code1 code2 code3 code4 code5 code6 code7 ib_dtc fb dtc
cw_ib_cp  ib_cp  vss {cwire}
cw_ib_dtc ib_dtc vss {cwire}
cw_ib_vco ib_vco vss {cwire}
cw_up  up  vss {cwire}
cw_upb upb vss {cwire}
cw_dn  dn  vss {cwire}
cw_dnb dnb vss {cwire}
cw_vctrl vctrl vss {cwire}
cw_p0 p0 vss {cwire}
cw_p1 p1 vss {cwire}
cw_p2 p2 vss {cwire}
cw_p3 p3 vss {cwire}
cw_p4 p4 vss {cwire}
cw_p5 p5 vss {cwire}
cw_p6 p6 vss {cwire}
cw_p7 p7 vss {cwire}
cw_div div vss {cwire}
* ckd: the phase buffer's clock chain to the divider's and the DTC's clock inputs; 2 fF of route
* between them (the same 2 fF that benches/lanes.sp clk_in_load puts on the block benches' ckd)
cw_ckd ckd vss {cwire}
cr_ckd ckd vss {2f*cscale}
.ends rudi
