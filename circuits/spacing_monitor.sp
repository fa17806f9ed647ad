* Phase-spacing monitor: lane and pair selector, pulse gate, filter, threshold ladder and comparator
.subckt spacing_monitor lane0_ph0 lane0_ph1 lane0_ph2 lane0_ph3 lane0_ph4 lane0_ph5 lane0_ph6 lane0_ph7 lane1_ph0 lane1_ph1 lane1_ph2 lane1_ph3 lane1_ph4 lane1_ph5 lane1_ph6 lane1_ph7 lane2_ph0 lane2_ph1 lane2_ph2 lane2_ph3 lane2_ph4 lane2_ph5 lane2_ph6 lane2_ph7 lane3_ph0 lane3_ph1 lane3_ph2 lane3_ph3 lane3_ph4 lane3_ph5 lane3_ph6 lane3_ph7
+ lane0 lane1 sel0 sel1 sel2 code0 code1 code2 code3 code4 code5 code6 zero mon_en sample out vdd vss

* select decode: s{k} picks pair k on every lane, idle{l} holds lane l's buses low
Xdecode lane0 lane1 sel0 sel1 sel2 mon_en idle0 idle1 idle2 idle3 s0 s1 s2 s3 s4 s5 s6 s7 vdd vss spacing_monitor_decode

* two taps on every lane output: ph k onto bus a and ph k+1 onto bus b of its lane
Xtapa0_0 lane0_ph0 s0 a0 vss spacing_monitor_tap
Xtapb0_0 lane0_ph0 s7 b0 vss spacing_monitor_tap
Xtapa0_1 lane0_ph1 s1 a0 vss spacing_monitor_tap
Xtapb0_1 lane0_ph1 s0 b0 vss spacing_monitor_tap
Xtapa0_2 lane0_ph2 s2 a0 vss spacing_monitor_tap
Xtapb0_2 lane0_ph2 s1 b0 vss spacing_monitor_tap
Xtapa0_3 lane0_ph3 s3 a0 vss spacing_monitor_tap
Xtapb0_3 lane0_ph3 s2 b0 vss spacing_monitor_tap
Xtapa0_4 lane0_ph4 s4 a0 vss spacing_monitor_tap
Xtapb0_4 lane0_ph4 s3 b0 vss spacing_monitor_tap
Xtapa0_5 lane0_ph5 s5 a0 vss spacing_monitor_tap
Xtapb0_5 lane0_ph5 s4 b0 vss spacing_monitor_tap
Xtapa0_6 lane0_ph6 s6 a0 vss spacing_monitor_tap
Xtapb0_6 lane0_ph6 s5 b0 vss spacing_monitor_tap
Xtapa0_7 lane0_ph7 s7 a0 vss spacing_monitor_tap
Xtapb0_7 lane0_ph7 s6 b0 vss spacing_monitor_tap
Xtapa1_0 lane1_ph0 s0 a1 vss spacing_monitor_tap
Xtapb1_0 lane1_ph0 s7 b1 vss spacing_monitor_tap
Xtapa1_1 lane1_ph1 s1 a1 vss spacing_monitor_tap
Xtapb1_1 lane1_ph1 s0 b1 vss spacing_monitor_tap
Xtapa1_2 lane1_ph2 s2 a1 vss spacing_monitor_tap
Xtapb1_2 lane1_ph2 s1 b1 vss spacing_monitor_tap
Xtapa1_3 lane1_ph3 s3 a1 vss spacing_monitor_tap
Xtapb1_3 lane1_ph3 s2 b1 vss spacing_monitor_tap
Xtapa1_4 lane1_ph4 s4 a1 vss spacing_monitor_tap
Xtapb1_4 lane1_ph4 s3 b1 vss spacing_monitor_tap
Xtapa1_5 lane1_ph5 s5 a1 vss spacing_monitor_tap
Xtapb1_5 lane1_ph5 s4 b1 vss spacing_monitor_tap
Xtapa1_6 lane1_ph6 s6 a1 vss spacing_monitor_tap
Xtapb1_6 lane1_ph6 s5 b1 vss spacing_monitor_tap
Xtapa1_7 lane1_ph7 s7 a1 vss spacing_monitor_tap
Xtapb1_7 lane1_ph7 s6 b1 vss spacing_monitor_tap
Xtapa2_0 lane2_ph0 s0 a2 vss spacing_monitor_tap
Xtapb2_0 lane2_ph0 s7 b2 vss spacing_monitor_tap
Xtapa2_1 lane2_ph1 s1 a2 vss spacing_monitor_tap
Xtapb2_1 lane2_ph1 s0 b2 vss spacing_monitor_tap
Xtapa2_2 lane2_ph2 s2 a2 vss spacing_monitor_tap
Xtapb2_2 lane2_ph2 s1 b2 vss spacing_monitor_tap
Xtapa2_3 lane2_ph3 s3 a2 vss spacing_monitor_tap
Xtapb2_3 lane2_ph3 s2 b2 vss spacing_monitor_tap
Xtapa2_4 lane2_ph4 s4 a2 vss spacing_monitor_tap
Xtapb2_4 lane2_ph4 s3 b2 vss spacing_monitor_tap
Xtapa2_5 lane2_ph5 s5 a2 vss spacing_monitor_tap
Xtapb2_5 lane2_ph5 s4 b2 vss spacing_monitor_tap
Xtapa2_6 lane2_ph6 s6 a2 vss spacing_monitor_tap
Xtapb2_6 lane2_ph6 s5 b2 vss spacing_monitor_tap
Xtapa2_7 lane2_ph7 s7 a2 vss spacing_monitor_tap
Xtapb2_7 lane2_ph7 s6 b2 vss spacing_monitor_tap
Xtapa3_0 lane3_ph0 s0 a3 vss spacing_monitor_tap
Xtapb3_0 lane3_ph0 s7 b3 vss spacing_monitor_tap
Xtapa3_1 lane3_ph1 s1 a3 vss spacing_monitor_tap
Xtapb3_1 lane3_ph1 s0 b3 vss spacing_monitor_tap
Xtapa3_2 lane3_ph2 s2 a3 vss spacing_monitor_tap
Xtapb3_2 lane3_ph2 s1 b3 vss spacing_monitor_tap
Xtapa3_3 lane3_ph3 s3 a3 vss spacing_monitor_tap
Xtapb3_3 lane3_ph3 s2 b3 vss spacing_monitor_tap
Xtapa3_4 lane3_ph4 s4 a3 vss spacing_monitor_tap
Xtapb3_4 lane3_ph4 s3 b3 vss spacing_monitor_tap
Xtapa3_5 lane3_ph5 s5 a3 vss spacing_monitor_tap
Xtapb3_5 lane3_ph5 s4 b3 vss spacing_monitor_tap
Xtapa3_6 lane3_ph6 s6 a3 vss spacing_monitor_tap
Xtapb3_6 lane3_ph6 s5 b3 vss spacing_monitor_tap
Xtapa3_7 lane3_ph7 s7 a3 vss spacing_monitor_tap
Xtapb3_7 lane3_ph7 s6 b3 vss spacing_monitor_tap

* bus restore on the chosen lane, hold low on the others
Xbusa0 idle0 a0 vdd vss spacing_monitor_bus
Xbusb0 idle0 b0 vdd vss spacing_monitor_bus
Xbusa1 idle1 a1 vdd vss spacing_monitor_bus
Xbusb1 idle1 b1 vdd vss spacing_monitor_bus
Xbusa2 idle2 a2 vdd vss spacing_monitor_bus
Xbusb2 idle2 b2 vdd vss spacing_monitor_bus
Xbusa3 idle3 a3 vdd vss spacing_monitor_bus
Xbusb3 idle3 b3 vdd vss spacing_monitor_bus

* lanes merged, then the pulse from ph k's rise to ph k+1's
Xmerge_a a0 a1 a2 a3 ra vdd vss spacing_monitor_merge
Xmerge_b b0 b1 b2 b3 rb vdd vss spacing_monitor_merge
Xgate ra rb pulse vdd vss spacing_monitor_gate

* level, threshold and decision
Xback pulse code0 code1 code2 code3 code4 code5 code6 zero sample mon_en out vdd vss spacing_monitor_back
.ends spacing_monitor

* Tap on one lane output: a pull-down onto its lane's bus while its pair is chosen
* Each lane output sees two of these and nothing else of the monitor, and a tap's delay offset reads as the
* output's own. Only the falling bus edge is timed. Nx's threshold against the slow lane edge sets most of
* its sigma, and more fins slow the lane edge about as much as they cut the sigma, so Nx stays at 32. The
* select device sits at the bus, so an idle tap shows the bus one static drain whatever its lane does.
.subckt spacing_monitor_tap x s bus vss
Ns bus s mid vss nmos_slvt nfin=24  $ 16 lvt fins gave a third of the tap's sigma at ss
Nx mid x vss vss nmos_slvt nfin=32  $ slvt for overdrive on the lane edge
Cmid mid vss {wire_cap*wire_scale}
.ends spacing_monitor_tap

* Bus of one lane: restored high while the lane is read, held low otherwise
* The restore fights the chosen tap while its lane output is high, about 50 uA at tt, and is shared by the
* lane's eight readings, so its part of the falling edge is common to them.
.subckt spacing_monitor_bus idle bus vdd vss
Nrestore bus idle vdd vdd pmos_lvt nfin=4  $ bus high within a quarter period at ss
Nhold bus idle vss vss nmos_lvt nfin=2
Cbus bus vss {wire_cap*wire_scale}
.ends spacing_monitor_bus

* Four lane buses into one rising edge; idle buses sit low
.subckt spacing_monitor_merge a0 a1 a2 a3 y vdd vss
Np0 p1 a0 vdd vdd pmos_lvt nfin=16  $ timed stack, the same four devices for every lane and pair
Np1 p2 a1 p1 vdd pmos_lvt nfin=16
Np2 p3 a2 p2 vdd pmos_lvt nfin=16
Np3 y a3 p3 vdd pmos_lvt nfin=16
Nn0 y a0 vss vss nmos_lvt nfin=4  $ pulls y down in the half cycle, not timed
Nn1 y a1 vss vss nmos_lvt nfin=4
Nn2 y a2 vss vss nmos_lvt nfin=4
Nn3 y a3 vss vss nmos_lvt nfin=4
Cp1 p1 vss {wire_cap*wire_scale}
Cp2 p2 vss {wire_cap*wire_scale}
Cp3 p3 vss {wire_cap*wire_scale}
Cy y vss {wire_cap*wire_scale}
.ends spacing_monitor_merge

* Pulse gate: high from ra rising (ph k) to rb rising (ph k+1)
* Every reading passes these devices, so their skew is common and cancels in a lane's mean. The pulse still
* reads its spacing within 0.6 ps seed-free at every corner, which keeps the code range for the lane's own
* spread: b's two inverters match a's inverter and the NOR's slower rise, and Nan is weak to trim the rest.
.subckt spacing_monitor_gate ra rb pulse vdd vss
Nan ran ra vss vss nmos_lvt nfin=3  $ from -3.5 ps at 8 fins without b's inverters, +2.5 ps with them (tt)
Nap ran ra vdd vdd pmos_lvt nfin=8
Nbn1 rbn rb vss vss nmos_lvt nfin=8
Nbp1 rbn rb vdd vdd pmos_lvt nfin=8
Nbn2 rbd rbn vss vss nmos_lvt nfin=8
Nbp2 rbd rbn vdd vdd pmos_lvt nfin=8
Np0 p ran vdd vdd pmos_lvt nfin=16  $ edges well inside the 31 ps pulse at ss
Np1 pulse rbd p vdd pmos_lvt nfin=16
Nn0 pulse ran vss vss nmos_lvt nfin=8
Nn1 pulse rbd vss vss nmos_lvt nfin=8
Cran ran vss {wire_cap*wire_scale}
Crbn rbn vss {wire_cap*wire_scale}
Crbd rbd vss {wire_cap*wire_scale}
Cp p vss {wire_cap*wire_scale}
Cpulse pulse vss {wire_cap*wire_scale}
.ends spacing_monitor_gate

* Select decode, minimum devices since a selection holds for a whole search
.subckt spacing_monitor_decode lane0 lane1 sel0 sel1 sel2 mon_en idle0 idle1 idle2 idle3 s0 s1 s2 s3 s4 s5 s6 s7 vdd vss
Xil0 lane0 lane0b vdd vss spacing_monitor_inv
Xil1 lane1 lane1b vdd vss spacing_monitor_inv
Xis0 sel0 sel0b vdd vss spacing_monitor_inv
Xis1 sel1 sel1b vdd vss spacing_monitor_inv
Xis2 sel2 sel2b vdd vss spacing_monitor_inv
Xnl0 lane0b lane1b mon_en idle0 vdd vss spacing_monitor_nand3
Xnl1 lane0 lane1b mon_en idle1 vdd vss spacing_monitor_nand3
Xnl2 lane0b lane1 mon_en idle2 vdd vss spacing_monitor_nand3
Xnl3 lane0 lane1 mon_en idle3 vdd vss spacing_monitor_nand3
Xns0 sel0b sel1b sel2b mon_en sb0 vdd vss spacing_monitor_nand4
Xes0 sb0 s0 vdd vss spacing_monitor_inv4
Xns1 sel0 sel1b sel2b mon_en sb1 vdd vss spacing_monitor_nand4
Xes1 sb1 s1 vdd vss spacing_monitor_inv4
Xns2 sel0b sel1 sel2b mon_en sb2 vdd vss spacing_monitor_nand4
Xes2 sb2 s2 vdd vss spacing_monitor_inv4
Xns3 sel0 sel1 sel2b mon_en sb3 vdd vss spacing_monitor_nand4
Xes3 sb3 s3 vdd vss spacing_monitor_inv4
Xns4 sel0b sel1b sel2 mon_en sb4 vdd vss spacing_monitor_nand4
Xes4 sb4 s4 vdd vss spacing_monitor_inv4
Xns5 sel0 sel1b sel2 mon_en sb5 vdd vss spacing_monitor_nand4
Xes5 sb5 s5 vdd vss spacing_monitor_inv4
Xns6 sel0b sel1 sel2 mon_en sb6 vdd vss spacing_monitor_nand4
Xes6 sb6 s6 vdd vss spacing_monitor_inv4
Xns7 sel0 sel1 sel2 mon_en sb7 vdd vss spacing_monitor_nand4
Xes7 sb7 s7 vdd vss spacing_monitor_inv4
.ends spacing_monitor_decode

.subckt spacing_monitor_inv a y vdd vss
Nn y a vss vss nmos_lvt nfin=2
Np y a vdd vdd pmos_lvt nfin=2
Cy y vss {wire_cap*wire_scale}
.ends spacing_monitor_inv

* Pair select driver: 8 taps of 24 fins on its output
.subckt spacing_monitor_inv4 a y vdd vss
Nn y a vss vss nmos_lvt nfin=4
Np y a vdd vdd pmos_lvt nfin=4
Cy y vss {wire_cap*wire_scale}
.ends spacing_monitor_inv4

.subckt spacing_monitor_nand3 a b c y vdd vss
Nna y a m1 vss nmos_lvt nfin=2
Nnb m1 b m2 vss nmos_lvt nfin=2
Nnc m2 c vss vss nmos_lvt nfin=2
Npa y a vdd vdd pmos_lvt nfin=2
Npb y b vdd vdd pmos_lvt nfin=2
Npc y c vdd vdd pmos_lvt nfin=2
Cm1 m1 vss {wire_cap*wire_scale}
Cm2 m2 vss {wire_cap*wire_scale}
Cy y vss {wire_cap*wire_scale}
.ends spacing_monitor_nand3

.subckt spacing_monitor_nand4 a b c d y vdd vss
Nna y a m1 vss nmos_lvt nfin=2
Nnb m1 b m2 vss nmos_lvt nfin=2
Nnc m2 c m3 vss nmos_lvt nfin=2
Nnd m3 d vss vss nmos_lvt nfin=2
Npa y a vdd vdd pmos_lvt nfin=2
Npb y b vdd vdd pmos_lvt nfin=2
Npc y c vdd vdd pmos_lvt nfin=2
Npd y d vdd vdd pmos_lvt nfin=2
Cm1 m1 vss {wire_cap*wire_scale}
Cm2 m2 vss {wire_cap*wire_scale}
Cm3 m3 vss {wire_cap*wire_scale}
Cy y vss {wire_cap*wire_scale}
.ends spacing_monitor_nand4

.subckt spacing_monitor_back pulse code0 code1 code2 code3 code4 code5 code6 zero sample mon_en out vdd vss

* enable
Xen mon_en mon_enb vdd vss spacing_monitor_inv

* pulse mean
Xfilter pulse level vss spacing_monitor_filter

* threshold
Xthreshold code0 code1 code2 code3 code4 code5 code6 mon_enb tap vb vl vdd vss spacing_monitor_threshold

* decision
Xcomparator level tap vb vl zero sample mon_en out vdd vss spacing_monitor_comparator

Cmon_enb mon_enb vss {wire_cap*wire_scale}
Clevel level vss {wire_cap*wire_scale}
Ctap tap vss {wire_cap*wire_scale}
Cvb vb vss {wire_cap*wire_scale}
Cvl vl vss {wire_cap*wire_scale}
.ends spacing_monitor_back

* Pulse mean, two poles
.subckt spacing_monitor_filter pulse level vss
R1 pulse f1 {400k*res_scale}  $ 1.5 uA at most out of the gate's 2 kOhm, under 0.5% droop of the pulse
C1 f1 vss {50f*cap_scale}  $ 20 ns: about 1 mV of 4 GHz sawtooth at f1
R2 f1 level {200k*res_scale}
C2 level vss {50f*cap_scale}  $ 10 ns: takes the sawtooth down about 250 times, and holds the zero's charge sharing small
Cf1 f1 vss {wire_cap*wire_scale}
.ends spacing_monitor_filter

* Threshold: an R-2R ladder across the switched supply, scaled into vdd*(136 + code)/1600
* A code is vdd/1600, so the scale follows the supply. The R-2R's legs swing between the header and vss,
* so the sum network needs no reference of its own. 2R is 400 kOhm against about 0.5 kOhm of driver, so the
* largest bit is within 0.05 of a code. vb (0.3 vdd) and vl (vdd/2) are the reset levels of the comparator.
.subckt spacing_monitor_threshold c0 c1 c2 c3 c4 c5 c6 enb tap vb vl vdd vss

* switched supply, off with the monitor
Nheader top enb vdd vdd pmos_lvt nfin=16  $ about 3 uA in all, so its drop is a few uV

* bit drivers on the switched supply
Xb0 c0 top l0 vdd vss spacing_monitor_leg
Xb1 c1 top l1 vdd vss spacing_monitor_leg
Xb2 c2 top l2 vdd vss spacing_monitor_leg
Xb3 c3 top l3 vdd vss spacing_monitor_leg
Xb4 c4 top l4 vdd vss spacing_monitor_leg
Xb5 c5 top l5 vdd vss spacing_monitor_leg
Xb6 c6 top l6 vdd vss spacing_monitor_leg

* R-2R, code/128 of the switched supply at n6 behind 200 kOhm
Rterm n0 vss {400k*res_scale}
R2r0 l0 n0 {400k*res_scale}
Rr1 n0 n1 {200k*res_scale}
R2r1 l1 n1 {400k*res_scale}
Rr2 n1 n2 {200k*res_scale}
R2r2 l2 n2 {400k*res_scale}
Rr3 n2 n3 {200k*res_scale}
R2r3 l3 n3 {400k*res_scale}
Rr4 n3 n4 {200k*res_scale}
R2r4 l4 n4 {400k*res_scale}
Rr5 n4 n5 {200k*res_scale}
R2r5 l5 n5 {400k*res_scale}
Rr6 n5 n6 {200k*res_scale}
R2r6 l6 n6 {400k*res_scale}

* sum into tap: 0.08 of the ladder, 0.085 of the supply, behind 50 kOhm
Rdac n6 tap {425k*res_scale}  $ with the ladder's own 200 kOhm, 1/0.08 of 50 kOhm
Roffset top tap {588.2k*res_scale}  $ 1/0.085 of 50 kOhm
Rground tap vss {59.88k*res_scale}

* comparator reset levels
Rvl top vl {250k*res_scale}
Rvb vl vb {100k*res_scale}
Rvss vb vss {150k*res_scale}

Ctop top vss {wire_cap*wire_scale}
Cn0 n0 vss {wire_cap*wire_scale}
Cn1 n1 vss {wire_cap*wire_scale}
Cn2 n2 vss {wire_cap*wire_scale}
Cn3 n3 vss {wire_cap*wire_scale}
Cn4 n4 vss {wire_cap*wire_scale}
Cn5 n5 vss {wire_cap*wire_scale}
Cn6 n6 vss {wire_cap*wire_scale}
.ends spacing_monitor_threshold

* One R-2R leg: the code bit, buffered onto the switched supply
.subckt spacing_monitor_leg c top leg vdd vss
Nn1 cb c vss vss nmos_lvt nfin=2
Np1 cb c vdd vdd pmos_lvt nfin=2
Nn2 leg cb vss vss nmos_lvt nfin=8  $ about 0.5 kOhm against the 400 kOhm leg
Np2 leg cb top vdd pmos_lvt nfin=8
Ccb cb vss {wire_cap*wire_scale}
Cleg leg vss {wire_cap*wire_scale}
.ends spacing_monitor_leg

* Auto-zeroed comparator: out high when inp lies above the tap at the rising edge of sample
* While zero is high, inn sits on inp and every floating node behind a coupling capacitor sits on vb (vl at the
* latch), so each capacitor takes up its stage's output offset. The input mux follows zero two gates late, so the floating
* nodes are cut off before inn leaves the filter.
.subckt spacing_monitor_comparator inp tap vb vl zero sample mon_en out vdd vss

* latch clock, gated by mon_en
Xclock sample mon_en clockb vdd vss spacing_monitor_nand2

* zero, and the input mux two gates behind it
Xz1 zero zb vdd vss spacing_monitor_inv
Xz2 zb zd vdd vss spacing_monitor_inv
Xz3 zd zdb vdd vss spacing_monitor_inv
Nzero inn zd inp vss nmos_lvt nfin=2  $ n alone, since a p switch does not conduct near 85 mV
Ncompare inn zdb tap vss nmos_lvt nfin=2

* tails on while mon_en is high
Xen mon_en enb vdd vss spacing_monitor_inv

* preamplifiers and their offset stores
Xstage1 inp inn o1p o1n enb vdd vss spacing_monitor_stage nfin=16 rtail=195k rload=100k
Ca1p o1p i2p {10f*cap_scale}
Ca1n o1n i2n {10f*cap_scale}
Nr2p i2p zero vb vss nmos_lvt nfin=2  $ held near vb afterwards, so it leaks little
Nr2n i2n zero vb vss nmos_lvt nfin=2
Xstage2 i2p i2n o2p o2n enb vdd vss spacing_monitor_stage nfin=8 rtail=132k rload=150k
Ca2p o2p i3p {10f*cap_scale}
Ca2n o2n i3n {10f*cap_scale}
Nr3p i3p zero vb vss nmos_lvt nfin=2
Nr3n i3n zero vb vss nmos_lvt nfin=2
Xstage3 i3p i3n o3p o3n enb vdd vss spacing_monitor_stage nfin=8 rtail=132k rload=150k
Ca3p o3p i4p {10f*cap_scale}
Ca3n o3n i4n {10f*cap_scale}
Nr4p i4p zero vl vss nmos_lvt nfin=2  $ the latch's inputs sit at vdd/2, so n and p switches
Nr4n i4n zero vl vss nmos_lvt nfin=2
Nr4p_p i4p zb vl vdd pmos_lvt nfin=2
Nr4n_p i4n zb vl vdd pmos_lvt nfin=2

* decision
Xlatch i4p i4n clockb out vdd vss spacing_monitor_latch

Cclockb clockb vss {wire_cap*wire_scale}
Czb zb vss {wire_cap*wire_scale}
Czd zd vss {wire_cap*wire_scale}
Czdb zdb vss {wire_cap*wire_scale}
Cinn inn vss {wire_cap*wire_scale}
Cenb enb vss {wire_cap*wire_scale}
Co1p o1p vss {wire_cap*wire_scale}
Co1n o1n vss {wire_cap*wire_scale}
Ci2p i2p vss {wire_cap*wire_scale}
Ci2n i2n vss {wire_cap*wire_scale}
Co2p o2p vss {wire_cap*wire_scale}
Co2n o2n vss {wire_cap*wire_scale}
Ci3p i3p vss {wire_cap*wire_scale}
Ci3n i3n vss {wire_cap*wire_scale}
Co3p o3p vss {wire_cap*wire_scale}
Co3n o3n vss {wire_cap*wire_scale}
Ci4p i4p vss {wire_cap*wire_scale}
Ci4n i4n vss {wire_cap*wire_scale}
.ends spacing_monitor_comparator

* Preamplifier: p pair on resistors, outp rising with inp
* Its inputs sit low (85 mV for the first, vb for the others), so rvt devices give the drains room. The
* tail is a resistor, because a mirror at a microampere runs in weak inversion, where a tail threshold's
* mismatch moved a stage's current and gain by half. The gain is 3.5 to 5 a stage, small enough that a
* 3 sigma offset does not saturate the next.
.subckt spacing_monitor_stage inp inn outp outn enb vdd vss nfin=8 rtail=150k rload=150k
Nen top enb vdd vdd pmos_lvt nfin=4  $ a few kOhm in series with the tail
Rtail top tail {rtail*res_scale}  $ 2 uA at tt
Nip outn inp tail vdd pmos_rvt nfin={nfin}
Nin outp inn tail vdd pmos_rvt nfin={nfin}
Rp outp vss {rload*res_scale}
Rn outn vss {rload*res_scale}
Ctop top vss {wire_cap*wire_scale}
Ctail tail vss {wire_cap*wire_scale}
.ends spacing_monitor_stage

* Latch: sense amplifier evaluating while clockb is low, and an SR hold
.subckt spacing_monitor_latch inp inn clockb out vdd vss
Xclock clockb clock vdd vss spacing_monitor_inv
Ntail tail clock vss vss nmos_lvt nfin=8
Nip x1 inp tail vss nmos_lvt nfin=8  $ offset divided by the preamplifiers' gain, so moderate devices
Nin x2 inn tail vss nmos_lvt nfin=8
Nnn on op x1 vss nmos_lvt nfin=4
Nnp op on x2 vss nmos_lvt nfin=4
Npn on op vdd vdd pmos_lvt nfin=4
Npp op on vdd vdd pmos_lvt nfin=4
Nrx1 x1 clock vdd vdd pmos_lvt nfin=2
Nrx2 x2 clock vdd vdd pmos_lvt nfin=2
Nron on clock vdd vdd pmos_lvt nfin=2
Nrop op clock vdd vdd pmos_lvt nfin=2

* hold until the next decision
Xset on qb q vdd vss spacing_monitor_nand2
Xreset op q qb vdd vss spacing_monitor_nand2
Nbn out qb vss vss nmos_lvt nfin=4
Nbp out qb vdd vdd pmos_lvt nfin=4
Ctail tail vss {wire_cap*wire_scale}
Cx1 x1 vss {wire_cap*wire_scale}
Cx2 x2 vss {wire_cap*wire_scale}
Con on vss {wire_cap*wire_scale}
Cop op vss {wire_cap*wire_scale}
Cq q vss {wire_cap*wire_scale}
Cqb qb vss {wire_cap*wire_scale}
.ends spacing_monitor_latch

.subckt spacing_monitor_nand2 a b y vdd vss
Nna y a m vss nmos_lvt nfin=2
Nnb m b vss vss nmos_lvt nfin=2
Npa y a vdd vdd pmos_lvt nfin=2
Npb y b vdd vdd pmos_lvt nfin=2
Cm m vss {wire_cap*wire_scale}
Cy y vss {wire_cap*wire_scale}
.ends spacing_monitor_nand2
