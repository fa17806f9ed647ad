* Behavioural detector, pump, bias and clamp for the loop's swap runs, with the ports of the transistor blocks

* Tri-state PFD: two flip-flops reset together after 30 ps
.subckt behavioural_pfd ref fb en up upb dn dnb vdd vss
A_in [ref fb en vdd] [d_ref d_fb d_en d_one] behavioural_pfd_adc
A_up d_one d_ref NULL d_reset d_up d_upb behavioural_pfd_dff
A_dn d_one d_fb NULL d_reset d_dn d_dnb behavioural_pfd_dff
A_both [d_up d_dn] d_both behavioural_pfd_and_delay
A_off d_en d_off behavioural_pfd_inv
A_reset [d_both d_off] d_reset behavioural_pfd_or
A_out [d_up d_upb d_dn d_dnb] [up_raw upb_raw dn_raw dnb_raw] behavioural_pfd_dac
Rup up_raw up 1k
Rupb upb_raw upb 1k
Rdn dn_raw dn 1k
Rdnb dnb_raw dnb 1k
.model behavioural_pfd_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13)
.model behavioural_pfd_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model behavioural_pfd_and d_and(rise_delay=1e-13 fall_delay=1e-13)
.model behavioural_pfd_and_delay d_and(rise_delay=30e-12 fall_delay=1e-13)
.model behavioural_pfd_or d_or(rise_delay=1e-13 fall_delay=1e-13)
.model behavioural_pfd_dff d_dff(clk_delay=15e-12 set_delay=1e-13 reset_delay=15e-12 ic=0 rise_delay=1e-13 fall_delay=1e-13)
.model behavioural_pfd_dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=15e-12 t_fall=15e-12)
.ends

* Pump: up sinks and dn sources icp, smoothly switched by the detector's outputs
.subckt behavioural_charge_pump up upb dn dnb trim0 trim1 trim2 trim3 ibias vcp vdd vss icp=40e-6
Bup vcp vss I = icp * min(max(v(up)/v(vdd), 0), 1)
Bdn vss vcp I = icp * min(max(v(dn)/v(vdd), 0), 1)
Rbias ibias vdd 30k
.ends

* Bias: taps at 0.375, 0.625 and 0.875 of vref, and a 10 uA sink at ibias
.subckt behavioural_bias iref vref ibias vlo vmid vhi vdd vss
Riref iref vss 30k
Elo vlo vss vref vss 0.375
Emid vmid vss vref vss 0.625
Ehi vhi vss vref vss 0.875
Ibias ibias vss 10u
.ends

* Clamp: a 2 kOhm switch from vcp to the selected tap
.subckt behavioural_tune_clamp clamp0 clamp1 vlo vmid vhi vcp vdd vss
Bclamp vcp vss I = (v(clamp0) > v(vdd)/2 || v(clamp1) > v(vdd)/2) ?
+ (v(vcp) - (v(clamp1) > v(vdd)/2 ? (v(clamp0) > v(vdd)/2 ? v(vhi) : v(vmid)) : v(vlo))) / 2k : 0
.ends
