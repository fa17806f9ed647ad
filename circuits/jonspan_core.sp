* Jonspan core: the PLL's blocks wired together
.subckt jonspan_core ref iref vref en band0 band1 band2 band3 trim0 trim1 trim2 trim3 n0 n1 n2 n3 n4 clamp0 clamp1
+ lane0_ph0 lane0_ph1 lane0_ph2 lane0_ph3 lane0_ph4 lane0_ph5 lane0_ph6 lane0_ph7 lane1_ph0 lane1_ph1 lane1_ph2 lane1_ph3 lane1_ph4 lane1_ph5 lane1_ph6 lane1_ph7 lane2_ph0 lane2_ph1 lane2_ph2 lane2_ph3 lane2_ph4 lane2_ph5 lane2_ph6 lane2_ph7 lane3_ph0 lane3_ph1 lane3_ph2 lane3_ph3 lane3_ph4 lane3_ph5 lane3_ph6 lane3_ph7
+ fb div8 mon_lane0 mon_lane1 mon_sel0 mon_sel1 mon_sel2 mon_code0 mon_code1 mon_code2 mon_code3 mon_code4 mon_code5
+ mon_code6 mon_zero mon_en mon_sample mon_out vdd vss

* references and detector
Xbias iref vref ibias vlo vmid vhi vdd vss bias
Xpfd ref fb en up upb dn dnb vdd vss pfd
Xpump up upb dn dnb trim0 trim1 trim2 trim3 ibias vcp vdd vss charge_pump
Xclamp clamp0 clamp1 vlo vmid vhi vcp vdd vss tune_clamp
Xfilter vcp vtune vdd loop_filter

* oscillator
Xring vtune vhi band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring_vco

* lane buffers, each comparing ph(k) with ph(k+4), out4 of ph0 clocks the dividers
Xbuffer0 ph0 ph4 lane0_ph0 lane1_ph0 lane2_ph0 lane3_ph0 divclk vdd vss lane_buffer
Xbuffer1 ph1 ph5 lane0_ph1 lane1_ph1 lane2_ph1 lane3_ph1 dummy1 vdd vss lane_buffer
Xbuffer2 ph2 ph6 lane0_ph2 lane1_ph2 lane2_ph2 lane3_ph2 dummy2 vdd vss lane_buffer
Xbuffer3 ph3 ph7 lane0_ph3 lane1_ph3 lane2_ph3 lane3_ph3 dummy3 vdd vss lane_buffer
Xbuffer4 ph4 ph0 lane0_ph4 lane1_ph4 lane2_ph4 lane3_ph4 dummy4 vdd vss lane_buffer
Xbuffer5 ph5 ph1 lane0_ph5 lane1_ph5 lane2_ph5 lane3_ph5 dummy5 vdd vss lane_buffer
Xbuffer6 ph6 ph2 lane0_ph6 lane1_ph6 lane2_ph6 lane3_ph6 dummy6 vdd vss lane_buffer
Xbuffer7 ph7 ph3 lane0_ph7 lane1_ph7 lane2_ph7 lane3_ph7 dummy7 vdd vss lane_buffer

* dummy divider loads keep the eight phases equally loaded
Xdummy1 dummy1 vdd vss jonspan_core_divider_load
Xdummy2 dummy2 vdd vss jonspan_core_divider_load
Xdummy3 dummy3 vdd vss jonspan_core_divider_load
Xdummy4 dummy4 vdd vss jonspan_core_divider_load
Xdummy5 dummy5 vdd vss jonspan_core_divider_load
Xdummy6 dummy6 vdd vss jonspan_core_divider_load
Xdummy7 dummy7 vdd vss jonspan_core_divider_load

* phase-spacing monitor on the lane outputs, static while mon_en is low
Xmonitor lane0_ph0 lane0_ph1 lane0_ph2 lane0_ph3 lane0_ph4 lane0_ph5 lane0_ph6 lane0_ph7 lane1_ph0 lane1_ph1 lane1_ph2 lane1_ph3 lane1_ph4 lane1_ph5 lane1_ph6 lane1_ph7 lane2_ph0 lane2_ph1 lane2_ph2 lane2_ph3 lane2_ph4 lane2_ph5 lane2_ph6 lane2_ph7 lane3_ph0 lane3_ph1 lane3_ph2 lane3_ph3 lane3_ph4 lane3_ph5 lane3_ph6 lane3_ph7
+ mon_lane0 mon_lane1 mon_sel0 mon_sel1 mon_sel2 mon_code0 mon_code1 mon_code2 mon_code3 mon_code4 mon_code5 mon_code6
+ mon_zero mon_en mon_sample mon_out vdd vss spacing_monitor

* dividers
Xprescaler divclk mc prescaled vdd vss prescaler
Xcounter prescaled n0 n1 n2 n3 n4 mc fb vdd vss feedback_counter
Xdiv8 divclk div8 vdd vss div8

* Every net here is an output of one block, which carries the net's wire load.
.ends jonspan_core

* Gate load equal to the prescaler's and div8's clock inputs
.subckt jonspan_core_divider_load in vdd vss
Nn vss in vss vss nmos_lvt nfin=16  $ prescaler 12 and div8 4 clock n-fins
Np vdd in vdd vdd pmos_lvt nfin=13  $ prescaler 10 and div8 3 clock p-fins
.ends jonspan_core_divider_load
