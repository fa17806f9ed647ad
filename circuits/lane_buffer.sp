* Lane buffer for one ring phase
.subckt lane_buffer in out0 out1 out2 out3 out4 vdd vss

* first stage, driven by the ring's lowered swing (0 to about 0.36 V at 4 GHz, tt)
Nin mid in vss vss nmos_lvt nfin=16  $ 16 fins keep the phase spacing mismatch small; lvt, because an slvt gate inverts within the ring's swing and loads it more
Nip mid in vdd vdd pmos_rvt nfin=16  $ rvt stays nearly off at the ring's high level, which pulls the trip point down into its swing
Cmid mid vss {wire_cap*wire_scale}

* one driver for each lane and one for the dividers
Non0 out0 mid vss vss nmos_lvt nfin=4  $ sized for one lane's 3 fF
Nop0 out0 mid vdd vdd pmos_lvt nfin=4  $ matches the n device
Cout0 out0 vss {wire_cap*wire_scale}
Non1 out1 mid vss vss nmos_lvt nfin=4  $ sized for one lane's 3 fF
Nop1 out1 mid vdd vdd pmos_lvt nfin=4  $ matches the n device
Cout1 out1 vss {wire_cap*wire_scale}
Non2 out2 mid vss vss nmos_lvt nfin=4  $ sized for one lane's 3 fF
Nop2 out2 mid vdd vdd pmos_lvt nfin=4  $ matches the n device
Cout2 out2 vss {wire_cap*wire_scale}
Non3 out3 mid vss vss nmos_lvt nfin=4  $ sized for one lane's 3 fF
Nop3 out3 mid vdd vdd pmos_lvt nfin=4  $ matches the n device
Cout3 out3 vss {wire_cap*wire_scale}
Non4 out4 mid vss vss nmos_lvt nfin=4  $ same as the lane drivers, so that every output loads the first stage alike
Nop4 out4 mid vdd vdd pmos_lvt nfin=4  $ matches the n device
Cout4 out4 vss {wire_cap*wire_scale}
.ends
