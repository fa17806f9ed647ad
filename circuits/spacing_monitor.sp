* Phase-spacing monitor: lane and pair selector, pulse gate, filter, threshold ladder and comparator
.subckt spacing_monitor lane0_ph0 lane0_ph1 lane0_ph2 lane0_ph3 lane0_ph4 lane0_ph5 lane0_ph6 lane0_ph7 lane1_ph0 lane1_ph1 lane1_ph2 lane1_ph3 lane1_ph4 lane1_ph5 lane1_ph6 lane1_ph7 lane2_ph0 lane2_ph1 lane2_ph2 lane2_ph3 lane2_ph4 lane2_ph5 lane2_ph6 lane2_ph7 lane3_ph0 lane3_ph1 lane3_ph2 lane3_ph3 lane3_ph4 lane3_ph5 lane3_ph6 lane3_ph7
+ lane0 lane1 sel0 sel1 sel2 code0 code1 code2 code3 code4 code5 code6 zero mon_en sample out vdd vss

* select decode
Xdecode lane0 lane1 sel0 sel1 sel2 mon_en en0 en1 en2 en3 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss spacing_monitor_decode

* one tap on every lane output, then ph k onto bus a and ph k+1 onto bus b of its lane
Xtap0_0 lane0_ph0 en0 t0_0 vdd vss spacing_monitor_tap
Xtap0_1 lane0_ph1 en0 t0_1 vdd vss spacing_monitor_tap
Xtap0_2 lane0_ph2 en0 t0_2 vdd vss spacing_monitor_tap
Xtap0_3 lane0_ph3 en0 t0_3 vdd vss spacing_monitor_tap
Xtap0_4 lane0_ph4 en0 t0_4 vdd vss spacing_monitor_tap
Xtap0_5 lane0_ph5 en0 t0_5 vdd vss spacing_monitor_tap
Xtap0_6 lane0_ph6 en0 t0_6 vdd vss spacing_monitor_tap
Xtap0_7 lane0_ph7 en0 t0_7 vdd vss spacing_monitor_tap
Xtap1_0 lane1_ph0 en1 t1_0 vdd vss spacing_monitor_tap
Xtap1_1 lane1_ph1 en1 t1_1 vdd vss spacing_monitor_tap
Xtap1_2 lane1_ph2 en1 t1_2 vdd vss spacing_monitor_tap
Xtap1_3 lane1_ph3 en1 t1_3 vdd vss spacing_monitor_tap
Xtap1_4 lane1_ph4 en1 t1_4 vdd vss spacing_monitor_tap
Xtap1_5 lane1_ph5 en1 t1_5 vdd vss spacing_monitor_tap
Xtap1_6 lane1_ph6 en1 t1_6 vdd vss spacing_monitor_tap
Xtap1_7 lane1_ph7 en1 t1_7 vdd vss spacing_monitor_tap
Xtap2_0 lane2_ph0 en2 t2_0 vdd vss spacing_monitor_tap
Xtap2_1 lane2_ph1 en2 t2_1 vdd vss spacing_monitor_tap
Xtap2_2 lane2_ph2 en2 t2_2 vdd vss spacing_monitor_tap
Xtap2_3 lane2_ph3 en2 t2_3 vdd vss spacing_monitor_tap
Xtap2_4 lane2_ph4 en2 t2_4 vdd vss spacing_monitor_tap
Xtap2_5 lane2_ph5 en2 t2_5 vdd vss spacing_monitor_tap
Xtap2_6 lane2_ph6 en2 t2_6 vdd vss spacing_monitor_tap
Xtap2_7 lane2_ph7 en2 t2_7 vdd vss spacing_monitor_tap
Xtap3_0 lane3_ph0 en3 t3_0 vdd vss spacing_monitor_tap
Xtap3_1 lane3_ph1 en3 t3_1 vdd vss spacing_monitor_tap
Xtap3_2 lane3_ph2 en3 t3_2 vdd vss spacing_monitor_tap
Xtap3_3 lane3_ph3 en3 t3_3 vdd vss spacing_monitor_tap
Xtap3_4 lane3_ph4 en3 t3_4 vdd vss spacing_monitor_tap
Xtap3_5 lane3_ph5 en3 t3_5 vdd vss spacing_monitor_tap
Xtap3_6 lane3_ph6 en3 t3_6 vdd vss spacing_monitor_tap
Xtap3_7 lane3_ph7 en3 t3_7 vdd vss spacing_monitor_tap
Xswa0_0 t0_0 s0 sb0 a0 vdd vss spacing_monitor_switch
Xswb0_0 t0_0 s7 sb7 b0 vdd vss spacing_monitor_switch
Xswa0_1 t0_1 s1 sb1 a0 vdd vss spacing_monitor_switch
Xswb0_1 t0_1 s0 sb0 b0 vdd vss spacing_monitor_switch
Xswa0_2 t0_2 s2 sb2 a0 vdd vss spacing_monitor_switch
Xswb0_2 t0_2 s1 sb1 b0 vdd vss spacing_monitor_switch
Xswa0_3 t0_3 s3 sb3 a0 vdd vss spacing_monitor_switch
Xswb0_3 t0_3 s2 sb2 b0 vdd vss spacing_monitor_switch
Xswa0_4 t0_4 s4 sb4 a0 vdd vss spacing_monitor_switch
Xswb0_4 t0_4 s3 sb3 b0 vdd vss spacing_monitor_switch
Xswa0_5 t0_5 s5 sb5 a0 vdd vss spacing_monitor_switch
Xswb0_5 t0_5 s4 sb4 b0 vdd vss spacing_monitor_switch
Xswa0_6 t0_6 s6 sb6 a0 vdd vss spacing_monitor_switch
Xswb0_6 t0_6 s5 sb5 b0 vdd vss spacing_monitor_switch
Xswa0_7 t0_7 s7 sb7 a0 vdd vss spacing_monitor_switch
Xswb0_7 t0_7 s6 sb6 b0 vdd vss spacing_monitor_switch
Xswa1_0 t1_0 s0 sb0 a1 vdd vss spacing_monitor_switch
Xswb1_0 t1_0 s7 sb7 b1 vdd vss spacing_monitor_switch
Xswa1_1 t1_1 s1 sb1 a1 vdd vss spacing_monitor_switch
Xswb1_1 t1_1 s0 sb0 b1 vdd vss spacing_monitor_switch
Xswa1_2 t1_2 s2 sb2 a1 vdd vss spacing_monitor_switch
Xswb1_2 t1_2 s1 sb1 b1 vdd vss spacing_monitor_switch
Xswa1_3 t1_3 s3 sb3 a1 vdd vss spacing_monitor_switch
Xswb1_3 t1_3 s2 sb2 b1 vdd vss spacing_monitor_switch
Xswa1_4 t1_4 s4 sb4 a1 vdd vss spacing_monitor_switch
Xswb1_4 t1_4 s3 sb3 b1 vdd vss spacing_monitor_switch
Xswa1_5 t1_5 s5 sb5 a1 vdd vss spacing_monitor_switch
Xswb1_5 t1_5 s4 sb4 b1 vdd vss spacing_monitor_switch
Xswa1_6 t1_6 s6 sb6 a1 vdd vss spacing_monitor_switch
Xswb1_6 t1_6 s5 sb5 b1 vdd vss spacing_monitor_switch
Xswa1_7 t1_7 s7 sb7 a1 vdd vss spacing_monitor_switch
Xswb1_7 t1_7 s6 sb6 b1 vdd vss spacing_monitor_switch
Xswa2_0 t2_0 s0 sb0 a2 vdd vss spacing_monitor_switch
Xswb2_0 t2_0 s7 sb7 b2 vdd vss spacing_monitor_switch
Xswa2_1 t2_1 s1 sb1 a2 vdd vss spacing_monitor_switch
Xswb2_1 t2_1 s0 sb0 b2 vdd vss spacing_monitor_switch
Xswa2_2 t2_2 s2 sb2 a2 vdd vss spacing_monitor_switch
Xswb2_2 t2_2 s1 sb1 b2 vdd vss spacing_monitor_switch
Xswa2_3 t2_3 s3 sb3 a2 vdd vss spacing_monitor_switch
Xswb2_3 t2_3 s2 sb2 b2 vdd vss spacing_monitor_switch
Xswa2_4 t2_4 s4 sb4 a2 vdd vss spacing_monitor_switch
Xswb2_4 t2_4 s3 sb3 b2 vdd vss spacing_monitor_switch
Xswa2_5 t2_5 s5 sb5 a2 vdd vss spacing_monitor_switch
Xswb2_5 t2_5 s4 sb4 b2 vdd vss spacing_monitor_switch
Xswa2_6 t2_6 s6 sb6 a2 vdd vss spacing_monitor_switch
Xswb2_6 t2_6 s5 sb5 b2 vdd vss spacing_monitor_switch
Xswa2_7 t2_7 s7 sb7 a2 vdd vss spacing_monitor_switch
Xswb2_7 t2_7 s6 sb6 b2 vdd vss spacing_monitor_switch
Xswa3_0 t3_0 s0 sb0 a3 vdd vss spacing_monitor_switch
Xswb3_0 t3_0 s7 sb7 b3 vdd vss spacing_monitor_switch
Xswa3_1 t3_1 s1 sb1 a3 vdd vss spacing_monitor_switch
Xswb3_1 t3_1 s0 sb0 b3 vdd vss spacing_monitor_switch
Xswa3_2 t3_2 s2 sb2 a3 vdd vss spacing_monitor_switch
Xswb3_2 t3_2 s1 sb1 b3 vdd vss spacing_monitor_switch
Xswa3_3 t3_3 s3 sb3 a3 vdd vss spacing_monitor_switch
Xswb3_3 t3_3 s2 sb2 b3 vdd vss spacing_monitor_switch
Xswa3_4 t3_4 s4 sb4 a3 vdd vss spacing_monitor_switch
Xswb3_4 t3_4 s3 sb3 b3 vdd vss spacing_monitor_switch
Xswa3_5 t3_5 s5 sb5 a3 vdd vss spacing_monitor_switch
Xswb3_5 t3_5 s4 sb4 b3 vdd vss spacing_monitor_switch
Xswa3_6 t3_6 s6 sb6 a3 vdd vss spacing_monitor_switch
Xswb3_6 t3_6 s5 sb5 b3 vdd vss spacing_monitor_switch
Xswa3_7 t3_7 s7 sb7 a3 vdd vss spacing_monitor_switch
Xswb3_7 t3_7 s6 sb6 b3 vdd vss spacing_monitor_switch
Ca0 a0 vss {wire_cap*wire_scale}
Cb0 b0 vss {wire_cap*wire_scale}
Ca1 a1 vss {wire_cap*wire_scale}
Cb1 b1 vss {wire_cap*wire_scale}
Ca2 a2 vss {wire_cap*wire_scale}
Cb2 b2 vss {wire_cap*wire_scale}
Ca3 a3 vss {wire_cap*wire_scale}
Cb3 b3 vss {wire_cap*wire_scale}

* lanes merged, then the pulse from ph k's rise to ph k+1's
Xmerge_a a0 a1 a2 a3 an vdd vss spacing_monitor_merge
Xmerge_b b0 b1 b2 b3 bn vdd vss spacing_monitor_merge
Xgate an bn pulse vdd vss spacing_monitor_gate

* level, threshold and decision
Xback pulse code0 code1 code2 code3 code4 code5 code6 zero sample mon_en out vdd vss spacing_monitor_back
.ends spacing_monitor

* Tap on one lane output, quiet while its lane is not selected
* Each lane output sees this gate and nothing else of the monitor. Its delay offset reads as the output's own,
* so Nx is as wide as the lane load allows: more fins slow the lane edge as much as they cut the threshold
* sigma (about 0.06 ps at tt and 0.09 ps at ss).
.subckt spacing_monitor_tap x en t vdd vss
Nx t x mid vss nmos_slvt nfin=32  $ 3.8 mV threshold sigma against a lane edge of 25 to 40 mV/ps
Nen mid en vss vss nmos_lvt nfin=32  $ series, as wide again so its share of the delay sigma stays small
Npx t x vdd vdd pmos_lvt nfin=4  $ restores t during the low half cycle, not timed
Npen t en vdd vdd pmos_lvt nfin=2  $ holds t high while the lane is off
Ct t vss {wire_cap*wire_scale}
Cmid mid vss {wire_cap*wire_scale}
.ends spacing_monitor_tap

* Tristate inverter from a tap onto its lane's bus
* Only the rising bus edge is timed. The timed device sits at the bus and the enable at the rail, so an
* idle switch shows the bus one drain, and the bus delay stays near eight times the device's own.
.subckt spacing_monitor_switch t s sb bus vdd vss
Npt bus t up vdd pmos_slvt nfin=24  $ delay sigma about 0.06 ps on the tap's 3 ps edge (tt)
Np up sb vdd vdd pmos_lvt nfin=48  $ twice the timed device, so little of the delay is its own
Nnt bus t down vss nmos_lvt nfin=4
Nn down s vss vss nmos_lvt nfin=4
Cup up vss {wire_cap*wire_scale}
Cdown down vss {wire_cap*wire_scale}
.ends spacing_monitor_switch

* Four lane buses into one falling edge; idle buses sit low
.subckt spacing_monitor_merge a0 a1 a2 a3 y vdd vss
Nn0 y a0 vss vss nmos_lvt nfin=16  $ timed, one for every lane reading
Nn1 y a1 vss vss nmos_lvt nfin=16
Nn2 y a2 vss vss nmos_lvt nfin=16
Nn3 y a3 vss vss nmos_lvt nfin=16
Np0 p1 a0 vdd vdd pmos_lvt nfin=8  $ restores y in the half cycle, not timed
Np1 p2 a1 p1 vdd pmos_lvt nfin=8
Np2 p3 a2 p2 vdd pmos_lvt nfin=8
Np3 y a3 p3 vdd pmos_lvt nfin=8
Cp1 p1 vss {wire_cap*wire_scale}
Cp2 p2 vss {wire_cap*wire_scale}
Cp3 p3 vss {wire_cap*wire_scale}
Cy y vss {wire_cap*wire_scale}
.ends spacing_monitor_merge

* Pulse gate: high from an falling (ph k rises) to bn falling (ph k+1 rises)
* Every reading passes these devices, so their skew and rise against fall are common and cancel in a
* lane's mean. They are sized for edges well inside the 31 ps pulse at ss.
.subckt spacing_monitor_gate an bn pulse vdd vss
Nbn b bn vss vss nmos_lvt nfin=4
Nbp b bn vdd vdd pmos_lvt nfin=8
Np0 p an vdd vdd pmos_lvt nfin=16
Np1 pulse b p vdd pmos_lvt nfin=16
Nn0 pulse an vss vss nmos_lvt nfin=8
Nn1 pulse b vss vss nmos_lvt nfin=8
Cb b vss {wire_cap*wire_scale}
Cp p vss {wire_cap*wire_scale}
Cpulse pulse vss {wire_cap*wire_scale}
.ends spacing_monitor_gate

* Select decode: en of the chosen lane with mon_en, one-hot pair select s and its complement
.subckt spacing_monitor_decode lane0 lane1 sel0 sel1 sel2 mon_en en0 en1 en2 en3 s0 s1 s2 s3 s4 s5 s6 s7
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss
Xil0 lane0 lane0b vdd vss spacing_monitor_inv
Xil1 lane1 lane1b vdd vss spacing_monitor_inv
Xis0 sel0 sel0b vdd vss spacing_monitor_inv
Xis1 sel1 sel1b vdd vss spacing_monitor_inv
Xis2 sel2 sel2b vdd vss spacing_monitor_inv
Xnl0 lane0b lane1b mon_en enb0 vdd vss spacing_monitor_nand3
Xnl1 lane0 lane1b mon_en enb1 vdd vss spacing_monitor_nand3
Xnl2 lane0b lane1 mon_en enb2 vdd vss spacing_monitor_nand3
Xnl3 lane0 lane1 mon_en enb3 vdd vss spacing_monitor_nand3
Xel0 enb0 en0 vdd vss spacing_monitor_inv
Xel1 enb1 en1 vdd vss spacing_monitor_inv
Xel2 enb2 en2 vdd vss spacing_monitor_inv
Xel3 enb3 en3 vdd vss spacing_monitor_inv
Xns0 sel0b sel1b sel2b sb0 vdd vss spacing_monitor_nand3
Xns1 sel0 sel1b sel2b sb1 vdd vss spacing_monitor_nand3
Xns2 sel0b sel1 sel2b sb2 vdd vss spacing_monitor_nand3
Xns3 sel0 sel1 sel2b sb3 vdd vss spacing_monitor_nand3
Xns4 sel0b sel1b sel2 sb4 vdd vss spacing_monitor_nand3
Xns5 sel0 sel1b sel2 sb5 vdd vss spacing_monitor_nand3
Xns6 sel0b sel1 sel2 sb6 vdd vss spacing_monitor_nand3
Xns7 sel0 sel1 sel2 sb7 vdd vss spacing_monitor_nand3
Xes0 sb0 s0 vdd vss spacing_monitor_inv
Xes1 sb1 s1 vdd vss spacing_monitor_inv
Xes2 sb2 s2 vdd vss spacing_monitor_inv
Xes3 sb3 s3 vdd vss spacing_monitor_inv
Xes4 sb4 s4 vdd vss spacing_monitor_inv
Xes5 sb5 s5 vdd vss spacing_monitor_inv
Xes6 sb6 s6 vdd vss spacing_monitor_inv
Xes7 sb7 s7 vdd vss spacing_monitor_inv
.ends spacing_monitor_decode

* Static select logic, minimum devices since the selection holds for a whole search
.subckt spacing_monitor_inv a y vdd vss
Nn y a vss vss nmos_lvt nfin=2
Np y a vdd vdd pmos_lvt nfin=2
Cy y vss {wire_cap*wire_scale}
.ends spacing_monitor_inv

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

* Level, threshold and decision behind the pulse gate
* The comparator's three preamplifiers store their own offsets at their outputs while zero is high, with both
* inputs of the first on the filter. Only the latch's offset, divided by their gain, and the reset switches'
* charge are left.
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

* Ladder across vdd and the 128 to 1 tap select
* Tap n sits at vdd*(136 + n)/1600, so code 64 is vdd/8 and a code vdd/1600. The unit is 87.5 Ohm, 5 uA in all.
* vb (0.3 vdd) and vl (vdd/2) are the reset levels of the comparator's floating nodes.
.subckt spacing_monitor_threshold c0 c1 c2 c3 c4 c5 c6 enb tap vb vl vdd vss

* code complements
Xi0 c0 c0b vdd vss spacing_monitor_inv
Xi1 c1 c1b vdd vss spacing_monitor_inv
Xi2 c2 c2b vdd vss spacing_monitor_inv
Xi3 c3 c3b vdd vss spacing_monitor_inv
Xi4 c4 c4b vdd vss spacing_monitor_inv
Xi5 c5 c5b vdd vss spacing_monitor_inv
Xi6 c6 c6b vdd vss spacing_monitor_inv

* ladder
Nheader top enb vdd vdd pmos_lvt nfin=32  $ about 200 Ohm at tt, taken out of Rtop
Rtop top vl {69.8k*res_scale}  $ 800 units less the header
Rvl vl vb {28k*res_scale}  $ 320 units
Rvb vb t128 {18.9k*res_scale}  $ 216 units
Xg15 t120 t128 c0 c0b c1 c1b c2 c2b g15 vss spacing_monitor_ladder_group
Xg14 t112 t120 c0 c0b c1 c1b c2 c2b g14 vss spacing_monitor_ladder_group
Xg13 t104 t112 c0 c0b c1 c1b c2 c2b g13 vss spacing_monitor_ladder_group
Xg12 t96 t104 c0 c0b c1 c1b c2 c2b g12 vss spacing_monitor_ladder_group
Xg11 t88 t96 c0 c0b c1 c1b c2 c2b g11 vss spacing_monitor_ladder_group
Xg10 t80 t88 c0 c0b c1 c1b c2 c2b g10 vss spacing_monitor_ladder_group
Xg9 t72 t80 c0 c0b c1 c1b c2 c2b g9 vss spacing_monitor_ladder_group
Xg8 t64 t72 c0 c0b c1 c1b c2 c2b g8 vss spacing_monitor_ladder_group
Xg7 t56 t64 c0 c0b c1 c1b c2 c2b g7 vss spacing_monitor_ladder_group
Xg6 t48 t56 c0 c0b c1 c1b c2 c2b g6 vss spacing_monitor_ladder_group
Xg5 t40 t48 c0 c0b c1 c1b c2 c2b g5 vss spacing_monitor_ladder_group
Xg4 t32 t40 c0 c0b c1 c1b c2 c2b g4 vss spacing_monitor_ladder_group
Xg3 t24 t32 c0 c0b c1 c1b c2 c2b g3 vss spacing_monitor_ladder_group
Xg2 t16 t24 c0 c0b c1 c1b c2 c2b g2 vss spacing_monitor_ladder_group
Xg1 t8 t16 c0 c0b c1 c1b c2 c2b g1 vss spacing_monitor_ladder_group
Xg0 t0 t8 c0 c0b c1 c1b c2 c2b g0 vss spacing_monitor_ladder_group
Rbottom t0 vss {11.9k*res_scale}  $ 136 units

* 16 to 1 on code[6:3]; the taps lie below 0.12 V, so n switches alone pass them
Nl4_0a m4_0 c3b g0 vss nmos_lvt nfin=2
Nl4_0b m4_0 c3 g1 vss nmos_lvt nfin=2
Nl4_1a m4_1 c3b g2 vss nmos_lvt nfin=2
Nl4_1b m4_1 c3 g3 vss nmos_lvt nfin=2
Nl4_2a m4_2 c3b g4 vss nmos_lvt nfin=2
Nl4_2b m4_2 c3 g5 vss nmos_lvt nfin=2
Nl4_3a m4_3 c3b g6 vss nmos_lvt nfin=2
Nl4_3b m4_3 c3 g7 vss nmos_lvt nfin=2
Nl4_4a m4_4 c3b g8 vss nmos_lvt nfin=2
Nl4_4b m4_4 c3 g9 vss nmos_lvt nfin=2
Nl4_5a m4_5 c3b g10 vss nmos_lvt nfin=2
Nl4_5b m4_5 c3 g11 vss nmos_lvt nfin=2
Nl4_6a m4_6 c3b g12 vss nmos_lvt nfin=2
Nl4_6b m4_6 c3 g13 vss nmos_lvt nfin=2
Nl4_7a m4_7 c3b g14 vss nmos_lvt nfin=2
Nl4_7b m4_7 c3 g15 vss nmos_lvt nfin=2
Nl5_0a m5_0 c4b m4_0 vss nmos_lvt nfin=2
Nl5_0b m5_0 c4 m4_1 vss nmos_lvt nfin=2
Nl5_1a m5_1 c4b m4_2 vss nmos_lvt nfin=2
Nl5_1b m5_1 c4 m4_3 vss nmos_lvt nfin=2
Nl5_2a m5_2 c4b m4_4 vss nmos_lvt nfin=2
Nl5_2b m5_2 c4 m4_5 vss nmos_lvt nfin=2
Nl5_3a m5_3 c4b m4_6 vss nmos_lvt nfin=2
Nl5_3b m5_3 c4 m4_7 vss nmos_lvt nfin=2
Nl6_0a m6_0 c5b m5_0 vss nmos_lvt nfin=2
Nl6_0b m6_0 c5 m5_1 vss nmos_lvt nfin=2
Nl6_1a m6_1 c5b m5_2 vss nmos_lvt nfin=2
Nl6_1b m6_1 c5 m5_3 vss nmos_lvt nfin=2
Nl7_0a tap c6b m6_0 vss nmos_lvt nfin=2
Nl7_0b tap c6 m6_1 vss nmos_lvt nfin=2

Cc0b c0b vss {wire_cap*wire_scale}
Cc1b c1b vss {wire_cap*wire_scale}
Cc2b c2b vss {wire_cap*wire_scale}
Cc3b c3b vss {wire_cap*wire_scale}
Cc4b c4b vss {wire_cap*wire_scale}
Cc5b c5b vss {wire_cap*wire_scale}
Cc6b c6b vss {wire_cap*wire_scale}
Ctop top vss {wire_cap*wire_scale}
Ct0 t0 vss {wire_cap*wire_scale}
Ct8 t8 vss {wire_cap*wire_scale}
Ct16 t16 vss {wire_cap*wire_scale}
Ct24 t24 vss {wire_cap*wire_scale}
Ct32 t32 vss {wire_cap*wire_scale}
Ct40 t40 vss {wire_cap*wire_scale}
Ct48 t48 vss {wire_cap*wire_scale}
Ct56 t56 vss {wire_cap*wire_scale}
Ct64 t64 vss {wire_cap*wire_scale}
Ct72 t72 vss {wire_cap*wire_scale}
Ct80 t80 vss {wire_cap*wire_scale}
Ct88 t88 vss {wire_cap*wire_scale}
Ct96 t96 vss {wire_cap*wire_scale}
Ct104 t104 vss {wire_cap*wire_scale}
Ct112 t112 vss {wire_cap*wire_scale}
Ct120 t120 vss {wire_cap*wire_scale}
Ct128 t128 vss {wire_cap*wire_scale}
Cg0 g0 vss {wire_cap*wire_scale}
Cg1 g1 vss {wire_cap*wire_scale}
Cg2 g2 vss {wire_cap*wire_scale}
Cg3 g3 vss {wire_cap*wire_scale}
Cg4 g4 vss {wire_cap*wire_scale}
Cg5 g5 vss {wire_cap*wire_scale}
Cg6 g6 vss {wire_cap*wire_scale}
Cg7 g7 vss {wire_cap*wire_scale}
Cg8 g8 vss {wire_cap*wire_scale}
Cg9 g9 vss {wire_cap*wire_scale}
Cg10 g10 vss {wire_cap*wire_scale}
Cg11 g11 vss {wire_cap*wire_scale}
Cg12 g12 vss {wire_cap*wire_scale}
Cg13 g13 vss {wire_cap*wire_scale}
Cg14 g14 vss {wire_cap*wire_scale}
Cg15 g15 vss {wire_cap*wire_scale}
Cm4_0 m4_0 vss {wire_cap*wire_scale}
Cm4_1 m4_1 vss {wire_cap*wire_scale}
Cm4_2 m4_2 vss {wire_cap*wire_scale}
Cm4_3 m4_3 vss {wire_cap*wire_scale}
Cm4_4 m4_4 vss {wire_cap*wire_scale}
Cm4_5 m4_5 vss {wire_cap*wire_scale}
Cm4_6 m4_6 vss {wire_cap*wire_scale}
Cm4_7 m4_7 vss {wire_cap*wire_scale}
Cm5_0 m5_0 vss {wire_cap*wire_scale}
Cm5_1 m5_1 vss {wire_cap*wire_scale}
Cm5_2 m5_2 vss {wire_cap*wire_scale}
Cm5_3 m5_3 vss {wire_cap*wire_scale}
Cm6_0 m6_0 vss {wire_cap*wire_scale}
Cm6_1 m6_1 vss {wire_cap*wire_scale}
.ends spacing_monitor_threshold

* Eight ladder units from a up to b, and the 8 to 1 select of their lower taps on code[2:0]
.subckt spacing_monitor_ladder_group a b c0 c0b c1 c1b c2 c2b y vss
Ru0 a t1 {87.5*res_scale}
Ru1 t1 t2 {87.5*res_scale}
Ru2 t2 t3 {87.5*res_scale}
Ru3 t3 t4 {87.5*res_scale}
Ru4 t4 t5 {87.5*res_scale}
Ru5 t5 t6 {87.5*res_scale}
Ru6 t6 t7 {87.5*res_scale}
Ru7 t7 b {87.5*res_scale}
Nl1_0a m1_0 c0b a vss nmos_lvt nfin=2  $ gate load only, so minimum switches
Nl1_0b m1_0 c0 t1 vss nmos_lvt nfin=2
Nl1_1a m1_1 c0b t2 vss nmos_lvt nfin=2
Nl1_1b m1_1 c0 t3 vss nmos_lvt nfin=2
Nl1_2a m1_2 c0b t4 vss nmos_lvt nfin=2
Nl1_2b m1_2 c0 t5 vss nmos_lvt nfin=2
Nl1_3a m1_3 c0b t6 vss nmos_lvt nfin=2
Nl1_3b m1_3 c0 t7 vss nmos_lvt nfin=2
Nl2_0a m2_0 c1b m1_0 vss nmos_lvt nfin=2
Nl2_0b m2_0 c1 m1_1 vss nmos_lvt nfin=2
Nl2_1a m2_1 c1b m1_2 vss nmos_lvt nfin=2
Nl2_1b m2_1 c1 m1_3 vss nmos_lvt nfin=2
Nl3_0a y c2b m2_0 vss nmos_lvt nfin=2
Nl3_0b y c2 m2_1 vss nmos_lvt nfin=2
Ct1 t1 vss {wire_cap*wire_scale}
Ct2 t2 vss {wire_cap*wire_scale}
Ct3 t3 vss {wire_cap*wire_scale}
Ct4 t4 vss {wire_cap*wire_scale}
Ct5 t5 vss {wire_cap*wire_scale}
Ct6 t6 vss {wire_cap*wire_scale}
Ct7 t7 vss {wire_cap*wire_scale}
Cm1_0 m1_0 vss {wire_cap*wire_scale}
Cm1_1 m1_1 vss {wire_cap*wire_scale}
Cm1_2 m1_2 vss {wire_cap*wire_scale}
Cm1_3 m1_3 vss {wire_cap*wire_scale}
Cm2_0 m2_0 vss {wire_cap*wire_scale}
Cm2_1 m2_1 vss {wire_cap*wire_scale}
.ends spacing_monitor_ladder_group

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
