* Behavioural DTC (same ports as circuits/dtc.sp), for fast studies only: a retiming flop samples
* div on clk; the retimed edge starts a ramp of slope s from a start voltage that puts the
* threshold crossing at toff + code * lsb; en = 0 forces code 0.
.subckt dtc vdd vss div clk en c0 c1 c2 c3 c4 c5 c6 c7 ib out lsb=1.5e-12 toff=60e-12
rib ib vss 30k
.model dtc_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model dtc_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 input_load=1e-15 t_rise=5e-12 t_fall=5e-12)
.model dtc_ff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
aadc [div clk] [ddiv dclk] dtc_adc
aff ddiv dclk null null drt drtb dtc_ff
adac [drt] [rt] dtc_dac
bcode code 0 V = 0.5*(1+tanh(40*(v(en)-0.35)))*(
+ 0.5*(1+tanh(40*(v(c0)-0.35))) + 1*(1+tanh(40*(v(c1)-0.35))) + 2*(1+tanh(40*(v(c2)-0.35)))
+ + 4*(1+tanh(40*(v(c3)-0.35))) + 8*(1+tanh(40*(v(c4)-0.35))) + 16*(1+tanh(40*(v(c5)-0.35)))
+ + 32*(1+tanh(40*(v(c6)-0.35))) + 64*(1+tanh(40*(v(c7)-0.35))))
* ramp in volts of time: 1 V per ns; the start voltage -(toff + code*lsb)/1ns crosses 0 on time
cr ramp 0 1e-12
bchg 0 ramp I = 1e-12*1e9*0.5*(1+tanh(40*(v(rt)-0.35)))
+ + 1e-12*2e11*0.5*(1-tanh(40*(v(rt)-0.35)))*(-({toff}+v(code)*{lsb})*1e9 - v(ramp))
bout out vss V = v(vdd)*0.5*(1+tanh(200*v(ramp)))
.ends dtc
