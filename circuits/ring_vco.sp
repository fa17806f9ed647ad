* Four-stage pseudo-differential ring oscillator with band bank and supply header
.subckt ring_vco vtune vhdr band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* supply header
* Both parts of the header hold their gate against vdd: vtune rides on vdd through the filter's return, and
* the fixed fingers' gate comes from a diode on vdd. Only the header's output conductance then passes the
* supply to vring, so the fixed fingers are a long stack run at low density to stay saturated on the
* 0.28 V left to them at ss. The tuned fingers are a stack of two, which keeps them nearer square law than
* one short device. Their current then rises faster toward low vtune and offsets the ring's falling
* efficiency at high supply, which holds the local KVCO within 1.25:1 at ff (a single device gave 1.30).
Nhf0 fixed1 vfix vdd vdd pmos_slvt nfin=576  $ fixed stack, 96 times the diode: about 1.2 mA at tt, the band centre
Nhf1 fixed2 vfix fixed1 vdd pmos_slvt nfin=576  $ about 2 uA a fin, so the 0.3 V left at ss keeps all three saturated
Nhf2 vring vfix fixed2 vdd pmos_slvt nfin=576
Nht0 header vtune vdd vdd pmos_slvt nfin=144  $ tuned stack, slvt for overdrive at vtune = 0.38 V (ss)
Nht1 vring vtune header vdd pmos_slvt nfin=144
Cdecap vring vss {700e-15*cap_scale}  $ ring supply ripple about 3.5 mV peak to peak at 4 GHz (tt)
Cvring vring vss {wire_cap*wire_scale}
Cheader header vss {wire_cap*wire_scale}
Cfixed1 fixed1 vss {wire_cap*wire_scale}
Cfixed2 fixed2 vss {wire_cap*wire_scale}

* fixed fingers' bias, a replica of their stack fed by a leg from vhdr
* The leg's gate sits at a tap of vref, so its current follows the corner as the tuned fingers do (0.82, 1
* and 1.28 times 13 uA at ss, tt and ff), which holds the ring's gain at the lock point alike at every
* corner. A current from iref stayed put, so KVCO spread 2.3:1 from ss to ff and the trim could not span it.
* The leg is 64 high, so that the diode's node, which moves with vdd, moves it by under 0.1% for 10 mV.
* The RC cuts the leg's and the diode's noise above 1 MHz before the stack's gain of 96 carries it into
* vring. Its capacitor returns to vdd, so the gate-source voltage holds at every frequency.
Nl1 ihdr vhdr leg1 vss nmos_slvt nfin=54  $ 64 high for the long channel, 12.6 uA at tt with vhdr at 0.38 V
Nl2 leg1 vhdr leg2 vss nmos_slvt nfin=54
Nl3 leg2 vhdr leg3 vss nmos_slvt nfin=54
Nl4 leg3 vhdr leg4 vss nmos_slvt nfin=54
Nl5 leg4 vhdr leg5 vss nmos_slvt nfin=54
Nl6 leg5 vhdr leg6 vss nmos_slvt nfin=54
Nl7 leg6 vhdr leg7 vss nmos_slvt nfin=54
Nl8 leg7 vhdr leg8 vss nmos_slvt nfin=54
Nl9 leg8 vhdr leg9 vss nmos_slvt nfin=54
Nl10 leg9 vhdr leg10 vss nmos_slvt nfin=54
Nl11 leg10 vhdr leg11 vss nmos_slvt nfin=54
Nl12 leg11 vhdr leg12 vss nmos_slvt nfin=54
Nl13 leg12 vhdr leg13 vss nmos_slvt nfin=54
Nl14 leg13 vhdr leg14 vss nmos_slvt nfin=54
Nl15 leg14 vhdr leg15 vss nmos_slvt nfin=54
Nl16 leg15 vhdr leg16 vss nmos_slvt nfin=54
Nl17 leg16 vhdr leg17 vss nmos_slvt nfin=54
Nl18 leg17 vhdr leg18 vss nmos_slvt nfin=54
Nl19 leg18 vhdr leg19 vss nmos_slvt nfin=54
Nl20 leg19 vhdr leg20 vss nmos_slvt nfin=54
Nl21 leg20 vhdr leg21 vss nmos_slvt nfin=54
Nl22 leg21 vhdr leg22 vss nmos_slvt nfin=54
Nl23 leg22 vhdr leg23 vss nmos_slvt nfin=54
Nl24 leg23 vhdr leg24 vss nmos_slvt nfin=54
Nl25 leg24 vhdr leg25 vss nmos_slvt nfin=54
Nl26 leg25 vhdr leg26 vss nmos_slvt nfin=54
Nl27 leg26 vhdr leg27 vss nmos_slvt nfin=54
Nl28 leg27 vhdr leg28 vss nmos_slvt nfin=54
Nl29 leg28 vhdr leg29 vss nmos_slvt nfin=54
Nl30 leg29 vhdr leg30 vss nmos_slvt nfin=54
Nl31 leg30 vhdr leg31 vss nmos_slvt nfin=54
Nl32 leg31 vhdr leg32 vss nmos_slvt nfin=54
Nl33 leg32 vhdr leg33 vss nmos_slvt nfin=54
Nl34 leg33 vhdr leg34 vss nmos_slvt nfin=54
Nl35 leg34 vhdr leg35 vss nmos_slvt nfin=54
Nl36 leg35 vhdr leg36 vss nmos_slvt nfin=54
Nl37 leg36 vhdr leg37 vss nmos_slvt nfin=54
Nl38 leg37 vhdr leg38 vss nmos_slvt nfin=54
Nl39 leg38 vhdr leg39 vss nmos_slvt nfin=54
Nl40 leg39 vhdr leg40 vss nmos_slvt nfin=54
Nl41 leg40 vhdr leg41 vss nmos_slvt nfin=54
Nl42 leg41 vhdr leg42 vss nmos_slvt nfin=54
Nl43 leg42 vhdr leg43 vss nmos_slvt nfin=54
Nl44 leg43 vhdr leg44 vss nmos_slvt nfin=54
Nl45 leg44 vhdr leg45 vss nmos_slvt nfin=54
Nl46 leg45 vhdr leg46 vss nmos_slvt nfin=54
Nl47 leg46 vhdr leg47 vss nmos_slvt nfin=54
Nl48 leg47 vhdr leg48 vss nmos_slvt nfin=54
Nl49 leg48 vhdr leg49 vss nmos_slvt nfin=54
Nl50 leg49 vhdr leg50 vss nmos_slvt nfin=54
Nl51 leg50 vhdr leg51 vss nmos_slvt nfin=54
Nl52 leg51 vhdr leg52 vss nmos_slvt nfin=54
Nl53 leg52 vhdr leg53 vss nmos_slvt nfin=54
Nl54 leg53 vhdr leg54 vss nmos_slvt nfin=54
Nl55 leg54 vhdr leg55 vss nmos_slvt nfin=54
Nl56 leg55 vhdr leg56 vss nmos_slvt nfin=54
Nl57 leg56 vhdr leg57 vss nmos_slvt nfin=54
Nl58 leg57 vhdr leg58 vss nmos_slvt nfin=54
Nl59 leg58 vhdr leg59 vss nmos_slvt nfin=54
Nl60 leg59 vhdr leg60 vss nmos_slvt nfin=54
Nl61 leg60 vhdr leg61 vss nmos_slvt nfin=54
Nl62 leg61 vhdr leg62 vss nmos_slvt nfin=54
Nl63 leg62 vhdr leg63 vss nmos_slvt nfin=54
Nl64 leg63 vhdr vss vss nmos_slvt nfin=54
Nhd0 diode1 ihdr vdd vdd pmos_slvt nfin=6
Nhd1 diode2 ihdr diode1 vdd pmos_slvt nfin=6
Nhd2 ihdr ihdr diode2 vdd pmos_slvt nfin=6  $ slvt, so that its node sits 0.35 V above vss at ss for the leg
Rfix ihdr vfix {160k*res_scale}  $ pole near 1 MHz with Cfix, settled within 1.6 us at ss
Cfix vfix vdd {1e-12*cap_scale}
Cihdr ihdr vss {wire_cap*wire_scale}
Cdiode1 diode1 vss {wire_cap*wire_scale}
Cdiode2 diode2 vss {wire_cap*wire_scale}
Cvfix vfix vss {wire_cap*wire_scale}

* main inverters, a chain ph0 ph5 ph2 ph7 and a chain ph4 ph1 ph6 ph3, crossed at the end
Nmna0 ph5 ph0 vss vss nmos_slvt nfin=126  $ sized for the ring's power, so node loads and mismatch are small beside it
Nmpa0 ph5 ph0 vring vdd pmos_slvt nfin=126
Nmnb0 ph1 ph4 vss vss nmos_slvt nfin=126
Nmpb0 ph1 ph4 vring vdd pmos_slvt nfin=126
Nmna1 ph2 ph5 vss vss nmos_slvt nfin=126
Nmpa1 ph2 ph5 vring vdd pmos_slvt nfin=126
Nmnb1 ph6 ph1 vss vss nmos_slvt nfin=126
Nmpb1 ph6 ph1 vring vdd pmos_slvt nfin=126
Nmna2 ph7 ph2 vss vss nmos_slvt nfin=126
Nmpa2 ph7 ph2 vring vdd pmos_slvt nfin=126
Nmnb2 ph3 ph6 vss vss nmos_slvt nfin=126
Nmpb2 ph3 ph6 vring vdd pmos_slvt nfin=126
Nmna3 ph4 ph7 vss vss nmos_slvt nfin=126
Nmpa3 ph4 ph7 vring vdd pmos_slvt nfin=126
Nmnb3 ph0 ph3 vss vss nmos_slvt nfin=126
Nmpb3 ph0 ph3 vring vdd pmos_slvt nfin=126

* cross-coupled pairs between the two outputs of each stage
Ncnx0 ph1 ph5 vss vss nmos_slvt nfin=70  $ 5/9 of the main inverter, strong enough to break the latched state
Ncpx0 ph1 ph5 vring vdd pmos_slvt nfin=70
Ncny0 ph5 ph1 vss vss nmos_slvt nfin=70
Ncpy0 ph5 ph1 vring vdd pmos_slvt nfin=70
Ncnx1 ph6 ph2 vss vss nmos_slvt nfin=70
Ncpx1 ph6 ph2 vring vdd pmos_slvt nfin=70
Ncny1 ph2 ph6 vss vss nmos_slvt nfin=70
Ncpy1 ph2 ph6 vring vdd pmos_slvt nfin=70
Ncnx2 ph3 ph7 vss vss nmos_slvt nfin=70
Ncpx2 ph3 ph7 vring vdd pmos_slvt nfin=70
Ncny2 ph7 ph3 vss vss nmos_slvt nfin=70
Ncpy2 ph7 ph3 vring vdd pmos_slvt nfin=70
Ncnx3 ph0 ph4 vss vss nmos_slvt nfin=70
Ncpx3 ph0 ph4 vring vdd pmos_slvt nfin=70
Ncny3 ph4 ph0 vss vss nmos_slvt nfin=70
Ncpy3 ph4 ph0 vring vdd pmos_slvt nfin=70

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
* The node capacitance follows C0*r^band with r = 4.45^(1/15), written as C0*(1+d0*b0)(1+d1*b1)(1+d2*b2)(1+d3*b3)
* with d_i = r^(2^i) - 1. Each product term is a capacitor grounded through series switches, one for each of
* its band bits. Terms with b0*b1 and a third bit are left out. The values were fitted once to the band
* frequencies measured at tt, because an idle switch's junction makes the small terms look larger than drawn.
.subckt ring_vco_bank node band0 band1 band2 band3 vss
Nfix vss node vss vss nmos_slvt nfin=850  $ gate capacitance that slows band 0 to 5.3 GHz (ss, vlo) and tracks the ring's own devices
Cb0 node p0 {6.0e-15*cap_scale}
Ns0 p0 band0 vss vss nmos_lvt nfin=12  $ two fins for each fF switched, to keep the switch's resistance small beside the capacitor at 7 GHz
Cp0 p0 vss {wire_cap*wire_scale}
Cb1 node p1 {13.6e-15*cap_scale}
Ns1 p1 band1 vss vss nmos_lvt nfin=27
Cp1 p1 vss {wire_cap*wire_scale}
Cb2 node p2 {33.8e-15*cap_scale}
Ns2 p2 band2 vss vss nmos_lvt nfin=68
Cp2 p2 vss {wire_cap*wire_scale}
Cb3 node p3 {93.0e-15*cap_scale}
Ns3 p3 band3 vss vss nmos_lvt nfin=186
Cp3 p3 vss {wire_cap*wire_scale}
Cb01 node p01 {2.7e-15*cap_scale}
Ns01 p01 band0 p1 vss nmos_lvt nfin=5
Cp01 p01 vss {wire_cap*wire_scale}
Cb02 node p02 {4.7e-15*cap_scale}
Ns02 p02 band0 p2 vss nmos_lvt nfin=9
Cp02 p02 vss {wire_cap*wire_scale}
Cb03 node p03 {11.4e-15*cap_scale}
Ns03 p03 band0 p3 vss nmos_lvt nfin=23
Cp03 p03 vss {wire_cap*wire_scale}
Cb12 node p12 {9.5e-15*cap_scale}
Ns12 p12 band1 p2 vss nmos_lvt nfin=19
Cp12 p12 vss {wire_cap*wire_scale}
Cb13 node p13 {22.9e-15*cap_scale}
Ns13 p13 band1 p3 vss nmos_lvt nfin=46
Cp13 p13 vss {wire_cap*wire_scale}
Cb23 node p23 {48.9e-15*cap_scale}
Ns23 p23 band2 p3 vss nmos_lvt nfin=98
Cp23 p23 vss {wire_cap*wire_scale}
Cb023 node p023 {5.7e-15*cap_scale}
Ns023 p023 band0 p23 vss nmos_lvt nfin=11
Cp023 p023 vss {wire_cap*wire_scale}
Cb123 node p123 {11.3e-15*cap_scale}
Ns123 p123 band1 p23 vss nmos_lvt nfin=23
Cp123 p123 vss {wire_cap*wire_scale}
.ends
