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
