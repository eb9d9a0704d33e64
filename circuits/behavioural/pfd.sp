* Behavioural tri-state PFD (same ports as circuits/pfd.sp), for fast studies only.
.subckt pfd vdd vss ref fb up upb dn dnb early
.model pfd_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 input_load=1e-15 t_rise=8e-12 t_fall=8e-12)
.model pfd_ff d_dff(clk_delay=12e-12 set_delay=12e-12 reset_delay=12e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and d_and(rise_delay=40e-12 fall_delay=1e-12 input_load=1e-15)
.model pfd_pu d_pullup(load=1e-15)
apu dhi pfd_pu
aadc [ref fb] [dref dfb] pfd_adc
aup dhi dref null drst dup dupb pfd_ff
adn dhi dfb null drst ddn ddnb pfd_ff
arst [dup ddn] drst pfd_and
aear dfb dref null null dear dearb pfd_ff
adac [dup dupb ddn ddnb dear] [up upb dn dnb early] pfd_dac
.ends pfd
