* Lane buffer for one ring phase and its complement
.subckt lane_buffer in inb out0 out1 out2 out3 out4 vdd vss

* first stage, a pmos pair that decides where in and inb cross
* The ring swings only to its lowered supply, so the pair sits low in the rail and pmos inputs keep it
* in saturation. The mirror turns the pair current into one full-swing node (sense, in phase with in).
Ntail tail vss vdd vdd pmos_lvt nfin=36  $ sets the pair's current, so sense slews fast past the restoring inverter's threshold
Nia diode in tail vdd pmos_lvt nfin=72  $ pair offset and the mirror's share of it both fall with the pair's size, at 3% of ring speed
Nib sense inb tail vdd pmos_lvt nfin=72
Nmd0 diode diode mirror_d vss nmos_lvt nfin=72  $ mirror stacked two high for a lower gm/Id than one short device, at the tail's current density
Nmd1 mirror_d diode vss vss nmos_lvt nfin=72
Nmo0 sense diode mirror_o vss nmos_lvt nfin=72
Nmo1 mirror_o diode vss vss nmos_lvt nfin=72
Ctail tail vss {wire_cap*wire_scale}
Cdiode diode vss {wire_cap*wire_scale}
Csense sense vss {wire_cap*wire_scale}
Cmirror_d mirror_d vss {wire_cap*wire_scale}
Cmirror_o mirror_o vss {wire_cap*wire_scale}

* restoring inverter
Nrn mid sense vss vss nmos_lvt nfin=54  $ its threshold moves every lane's rising edge, and it drives five output inverters
Nrp mid sense vdd vdd pmos_lvt nfin=54
Cmid mid vss {wire_cap*wire_scale}

* one driver for each lane and one for the dividers
Non0 out0 mid vss vss nmos_lvt nfin=28  $ the rising lane edge follows this pmos's threshold, so 28 fins keep a lane's own offset small
Nop0 out0 mid vdd vdd pmos_lvt nfin=28
Cout0 out0 vss {wire_cap*wire_scale}
Non1 out1 mid vss vss nmos_lvt nfin=28
Nop1 out1 mid vdd vdd pmos_lvt nfin=28
Cout1 out1 vss {wire_cap*wire_scale}
Non2 out2 mid vss vss nmos_lvt nfin=28
Nop2 out2 mid vdd vdd pmos_lvt nfin=28
Cout2 out2 vss {wire_cap*wire_scale}
Non3 out3 mid vss vss nmos_lvt nfin=28
Nop3 out3 mid vdd vdd pmos_lvt nfin=28
Cout3 out3 vss {wire_cap*wire_scale}
Non4 out4 mid vss vss nmos_lvt nfin=28  $ same as the lane drivers, so every output loads mid alike
Nop4 out4 mid vdd vdd pmos_lvt nfin=28
Cout4 out4 vss {wire_cap*wire_scale}
.ends
