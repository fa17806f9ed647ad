* Four-stage pseudo-differential ring oscillator with band bank and supply header
.subckt ring_vco vtune band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* supply header
* The header is kept weak on purpose: the ring then draws what the header gives, the tuned fingers sit
* near saturation and the local KVCO stays within 1.25:1 over vtune = 0.15 to 0.35 V (1.22 at tt, 1.08 at ss).
Nhf vring vss vdd vdd pmos_lvt nfin=2  $ fixed fingers, always on, set the band centre
Nht vring vtune vdd vdd pmos_slvt nfin=3  $ tuned fingers, about 25% of fine range; slvt keeps about 0.15 V of overdrive at vtune = 0.35 V at every corner
Cdecap vring vss {50e-15*cap_scale}  $ ring supply ripple about 3 mV at 4 GHz (tt)
Cvring vring vss {wire_cap*wire_scale}

* main inverters, a chain ph0 ph5 ph2 ph7 and a chain ph4 ph1 ph6 ph3, crossed at the end
Nmna0 ph5 ph0 vss vss nmos_slvt nfin=9  $ 5.7 GHz in band 0 at vtune = 0.15 V (tt) with a 16-fin buffer on each node
Nmpa0 ph5 ph0 vring vdd pmos_slvt nfin=9  $ same fins as the n device
Nmnb0 ph1 ph4 vss vss nmos_slvt nfin=9  $ 5.7 GHz in band 0 at vtune = 0.15 V (tt) with a 16-fin buffer on each node
Nmpb0 ph1 ph4 vring vdd pmos_slvt nfin=9  $ same fins as the n device
Nmna1 ph2 ph5 vss vss nmos_slvt nfin=9  $ 5.7 GHz in band 0 at vtune = 0.15 V (tt) with a 16-fin buffer on each node
Nmpa1 ph2 ph5 vring vdd pmos_slvt nfin=9  $ same fins as the n device
Nmnb1 ph6 ph1 vss vss nmos_slvt nfin=9  $ 5.7 GHz in band 0 at vtune = 0.15 V (tt) with a 16-fin buffer on each node
Nmpb1 ph6 ph1 vring vdd pmos_slvt nfin=9  $ same fins as the n device
Nmna2 ph7 ph2 vss vss nmos_slvt nfin=9  $ 5.7 GHz in band 0 at vtune = 0.15 V (tt) with a 16-fin buffer on each node
Nmpa2 ph7 ph2 vring vdd pmos_slvt nfin=9  $ same fins as the n device
Nmnb2 ph3 ph6 vss vss nmos_slvt nfin=9  $ 5.7 GHz in band 0 at vtune = 0.15 V (tt) with a 16-fin buffer on each node
Nmpb2 ph3 ph6 vring vdd pmos_slvt nfin=9  $ same fins as the n device
Nmna3 ph4 ph7 vss vss nmos_slvt nfin=9  $ 5.7 GHz in band 0 at vtune = 0.15 V (tt) with a 16-fin buffer on each node
Nmpa3 ph4 ph7 vring vdd pmos_slvt nfin=9  $ same fins as the n device
Nmnb3 ph0 ph3 vss vss nmos_slvt nfin=9  $ 5.7 GHz in band 0 at vtune = 0.15 V (tt) with a 16-fin buffer on each node
Nmpb3 ph0 ph3 vring vdd pmos_slvt nfin=9  $ same fins as the n device

* cross-coupled pairs between the two outputs of each stage
Ncnx0 ph1 ph5 vss vss nmos_slvt nfin=5  $ 5 of 9 fins break the latched state; with 4 it held for 6 ns at tt
Ncpx0 ph1 ph5 vring vdd pmos_slvt nfin=5  $ matches the n device
Ncny0 ph5 ph1 vss vss nmos_slvt nfin=5  $ 5 of 9 fins break the latched state; with 4 it held for 6 ns at tt
Ncpy0 ph5 ph1 vring vdd pmos_slvt nfin=5  $ matches the n device
Ncnx1 ph6 ph2 vss vss nmos_slvt nfin=5  $ 5 of 9 fins break the latched state; with 4 it held for 6 ns at tt
Ncpx1 ph6 ph2 vring vdd pmos_slvt nfin=5  $ matches the n device
Ncny1 ph2 ph6 vss vss nmos_slvt nfin=5  $ 5 of 9 fins break the latched state; with 4 it held for 6 ns at tt
Ncpy1 ph2 ph6 vring vdd pmos_slvt nfin=5  $ matches the n device
Ncnx2 ph3 ph7 vss vss nmos_slvt nfin=5  $ 5 of 9 fins break the latched state; with 4 it held for 6 ns at tt
Ncpx2 ph3 ph7 vring vdd pmos_slvt nfin=5  $ matches the n device
Ncny2 ph7 ph3 vss vss nmos_slvt nfin=5  $ 5 of 9 fins break the latched state; with 4 it held for 6 ns at tt
Ncpy2 ph7 ph3 vring vdd pmos_slvt nfin=5  $ matches the n device
Ncnx3 ph0 ph4 vss vss nmos_slvt nfin=5  $ 5 of 9 fins break the latched state; with 4 it held for 6 ns at tt
Ncpx3 ph0 ph4 vring vdd pmos_slvt nfin=5  $ matches the n device
Ncny3 ph4 ph0 vss vss nmos_slvt nfin=5  $ 5 of 9 fins break the latched state; with 4 it held for 6 ns at tt
Ncpy3 ph4 ph0 vring vdd pmos_slvt nfin=5  $ matches the n device

* band bank
Xbank0 ph0 band0 band1 band2 band3 vss ring_vco_bank
Xbank1 ph1 band0 band1 band2 band3 vss ring_vco_bank
Xbank2 ph2 band0 band1 band2 band3 vss ring_vco_bank
Xbank3 ph3 band0 band1 band2 band3 vss ring_vco_bank
Xbank4 ph4 band0 band1 band2 band3 vss ring_vco_bank
Xbank5 ph5 band0 band1 band2 band3 vss ring_vco_bank
Xbank6 ph6 band0 band1 band2 band3 vss ring_vco_bank
Xbank7 ph7 band0 band1 band2 band3 vss ring_vco_bank

* ring nodes
Cph0 ph0 vss {wire_cap*wire_scale}
Cph1 ph1 vss {wire_cap*wire_scale}
Cph2 ph2 vss {wire_cap*wire_scale}
Cph3 ph3 vss {wire_cap*wire_scale}
Cph4 ph4 vss {wire_cap*wire_scale}
Cph5 ph5 vss {wire_cap*wire_scale}
Cph6 ph6 vss {wire_cap*wire_scale}
Cph7 ph7 vss {wire_cap*wire_scale}
.ends

* Band bank on one ring node
* The node capacitance follows C0*r^band with r = 4^(1/15), written as C0*(1+d0*b0)(1+d1*b1)(1+d2*b2)(1+d3*b3)
* with d_i = r^(2^i) - 1. Each product term is a capacitor grounded through series switches, one for each of
* its band bits. Terms with b0*b1 and a third bit are left out (1% of the node capacitance at most).
* The values were corrected once from the band steps measured at tt: an idle switch's junction and its
* bottom-plate wire load make every single-bit term look larger and every product term smaller than drawn.
.subckt ring_vco_bank node band0 band1 band2 band3 vss
Cb0 node p0 {0.43e-15*cap_scale}
Ns0 p0 band0 vss vss nmos_lvt nfin=1  $ about one fin for each fF switched
Cp0 p0 vss {wire_cap*wire_scale}
Cb1 node p1 {1.27e-15*cap_scale}
Ns1 p1 band1 vss vss nmos_lvt nfin=1  $ about one fin for each fF switched
Cp1 p1 vss {wire_cap*wire_scale}
Cb2 node p2 {2.68e-15*cap_scale}
Ns2 p2 band2 vss vss nmos_lvt nfin=4  $ about one fin for each fF switched
Cp2 p2 vss {wire_cap*wire_scale}
Cb3 node p3 {6.75e-15*cap_scale}
Ns3 p3 band3 vss vss nmos_lvt nfin=13  $ about one fin for each fF switched
Cp3 p3 vss {wire_cap*wire_scale}
Cb01 node p01 {0.3e-15*cap_scale}
Ns01 p01 band0 p1 vss nmos_lvt nfin=1  $ about one fin for each fF switched
Cp01 p01 vss {wire_cap*wire_scale}
Cb02 node p02 {0.44e-15*cap_scale}
Ns02 p02 band0 p2 vss nmos_lvt nfin=1  $ about one fin for each fF switched
Cp02 p02 vss {wire_cap*wire_scale}
Cb03 node p03 {0.83e-15*cap_scale}
Ns03 p03 band0 p3 vss nmos_lvt nfin=1  $ about one fin for each fF switched
Cp03 p03 vss {wire_cap*wire_scale}
Cb12 node p12 {0.71e-15*cap_scale}
Ns12 p12 band1 p2 vss nmos_lvt nfin=1  $ about one fin for each fF switched
Cp12 p12 vss {wire_cap*wire_scale}
Cb13 node p13 {1.51e-15*cap_scale}
Ns13 p13 band1 p3 vss nmos_lvt nfin=1  $ about one fin for each fF switched
Cp13 p13 vss {wire_cap*wire_scale}
Cb23 node p23 {3.29e-15*cap_scale}
Ns23 p23 band2 p3 vss nmos_lvt nfin=4  $ about one fin for each fF switched
Cp23 p23 vss {wire_cap*wire_scale}
Cb023 node p023 {0.46e-15*cap_scale}
Ns023 p023 band0 p23 vss nmos_lvt nfin=1  $ about one fin for each fF switched
Cp023 p023 vss {wire_cap*wire_scale}
Cb123 node p123 {0.78e-15*cap_scale}
Ns123 p123 band1 p23 vss nmos_lvt nfin=1  $ about one fin for each fF switched
Cp123 p123 vss {wire_cap*wire_scale}
.ends
