* Lane buffer for one ring phase and its complement
.subckt lane_buffer in inb out0 out1 out2 out3 out4 vdd vss

* first stage, a pmos pair that decides where in and inb cross
* The ring swings only to its lowered supply, so the pair sits low in the rail and pmos inputs keep it
* in saturation. The mirror turns the pair current into one full-swing node (sense, in phase with in).
Ntail tail vss vdd vdd pmos_lvt nfin=48  $ the pair's current sets how fast sense passes the restoring inverter's threshold
Nia diode in tail vdd pmos_lvt nfin=96  $ pair offset falls with the pair's size, and its gates slow the ring
Nib sense inb tail vdd pmos_lvt nfin=96
Nmd0 diode diode mirror_d vss nmos_lvt nfin=96  $ stacked two high for a lower gm/Id than one short device, so its offset stays under the pair's
Nmd1 mirror_d diode vss vss nmos_lvt nfin=96
Nmo0 sense diode mirror_o vss nmos_lvt nfin=96
Nmo1 mirror_o diode vss vss nmos_lvt nfin=96
Ctail tail vss {wire_cap*wire_scale}
Cdiode diode vss {wire_cap*wire_scale}
Csense sense vss {wire_cap*wire_scale}
Cmirror_d mirror_d vss {wire_cap*wire_scale}
Cmirror_o mirror_o vss {wire_cap*wire_scale}

* restoring inverter
Nrn mid sense vss vss nmos_lvt nfin=72  $ its threshold moves every lane's edge, and it drives five output inverters
Nrp mid sense vdd vdd pmos_lvt nfin=72
Cmid mid vss {wire_cap*wire_scale}

* one driver for each lane and one for the dividers
Non0 out0 mid vss vss nmos_lvt nfin=16  $ a lane's own edge follows this pmos's threshold, and 28 fins stopped the ring's runs at ff
Nop0 out0 mid vdd vdd pmos_lvt nfin=16
Cout0 out0 vss {wire_cap*wire_scale}
Non1 out1 mid vss vss nmos_lvt nfin=16
Nop1 out1 mid vdd vdd pmos_lvt nfin=16
Cout1 out1 vss {wire_cap*wire_scale}
Non2 out2 mid vss vss nmos_lvt nfin=16
Nop2 out2 mid vdd vdd pmos_lvt nfin=16
Cout2 out2 vss {wire_cap*wire_scale}
Non3 out3 mid vss vss nmos_lvt nfin=16
Nop3 out3 mid vdd vdd pmos_lvt nfin=16
Cout3 out3 vss {wire_cap*wire_scale}
Non4 out4 mid vss vss nmos_lvt nfin=16  $ same as the lane drivers, so every output loads mid alike
Nop4 out4 mid vdd vdd pmos_lvt nfin=16
Cout4 out4 vss {wire_cap*wire_scale}
.ends
