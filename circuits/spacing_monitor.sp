* Phase-spacing monitor: lane and pair selector, pulse gate, filter, threshold ladder and comparator
.subckt spacing_monitor lane0_ph0 lane0_ph1 lane0_ph2 lane0_ph3 lane0_ph4 lane0_ph5 lane0_ph6 lane0_ph7 lane1_ph0 lane1_ph1 lane1_ph2 lane1_ph3 lane1_ph4 lane1_ph5 lane1_ph6 lane1_ph7 lane2_ph0 lane2_ph1 lane2_ph2 lane2_ph3 lane2_ph4 lane2_ph5 lane2_ph6 lane2_ph7 lane3_ph0 lane3_ph1 lane3_ph2 lane3_ph3 lane3_ph4 lane3_ph5 lane3_ph6 lane3_ph7
+ lane0 lane1 sel0 sel1 sel2 code0 code1 code2 code3 code4 code5 code6 zero mon_en sample out vdd vss

* select decode, e{l}_{k} picks pair k of lane l
Xdecode lane0 lane1 sel0 sel1 sel2 mon_en en0 en1 en2 en3
+ e0_0 e0_1 e0_2 e0_3 e0_4 e0_5 e0_6 e0_7 e1_0 e1_1 e1_2 e1_3 e1_4 e1_5 e1_6 e1_7 e2_0 e2_1 e2_2 e2_3 e2_4 e2_5 e2_6 e2_7 e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7
+ eb0_0 eb0_1 eb0_2 eb0_3 eb0_4 eb0_5 eb0_6 eb0_7 eb1_0 eb1_1 eb1_2 eb1_3 eb1_4 eb1_5 eb1_6 eb1_7 eb2_0 eb2_1 eb2_2 eb2_3 eb2_4 eb2_5 eb2_6 eb2_7 eb3_0 eb3_1 eb3_2 eb3_3 eb3_4 eb3_5 eb3_6 eb3_7 vdd vss spacing_monitor_decode

* two taps on every lane output: ph k onto bus a and ph k+1 onto bus b of its lane
Xtapa0_0 lane0_ph0 e0_0 eb0_0 a0 vdd vss spacing_monitor_tap
Xtapb0_0 lane0_ph0 e0_7 eb0_7 b0 vdd vss spacing_monitor_tap
Xtapa0_1 lane0_ph1 e0_1 eb0_1 a0 vdd vss spacing_monitor_tap
Xtapb0_1 lane0_ph1 e0_0 eb0_0 b0 vdd vss spacing_monitor_tap
Xtapa0_2 lane0_ph2 e0_2 eb0_2 a0 vdd vss spacing_monitor_tap
Xtapb0_2 lane0_ph2 e0_1 eb0_1 b0 vdd vss spacing_monitor_tap
Xtapa0_3 lane0_ph3 e0_3 eb0_3 a0 vdd vss spacing_monitor_tap
Xtapb0_3 lane0_ph3 e0_2 eb0_2 b0 vdd vss spacing_monitor_tap
Xtapa0_4 lane0_ph4 e0_4 eb0_4 a0 vdd vss spacing_monitor_tap
Xtapb0_4 lane0_ph4 e0_3 eb0_3 b0 vdd vss spacing_monitor_tap
Xtapa0_5 lane0_ph5 e0_5 eb0_5 a0 vdd vss spacing_monitor_tap
Xtapb0_5 lane0_ph5 e0_4 eb0_4 b0 vdd vss spacing_monitor_tap
Xtapa0_6 lane0_ph6 e0_6 eb0_6 a0 vdd vss spacing_monitor_tap
Xtapb0_6 lane0_ph6 e0_5 eb0_5 b0 vdd vss spacing_monitor_tap
Xtapa0_7 lane0_ph7 e0_7 eb0_7 a0 vdd vss spacing_monitor_tap
Xtapb0_7 lane0_ph7 e0_6 eb0_6 b0 vdd vss spacing_monitor_tap
Xtapa1_0 lane1_ph0 e1_0 eb1_0 a1 vdd vss spacing_monitor_tap
Xtapb1_0 lane1_ph0 e1_7 eb1_7 b1 vdd vss spacing_monitor_tap
Xtapa1_1 lane1_ph1 e1_1 eb1_1 a1 vdd vss spacing_monitor_tap
Xtapb1_1 lane1_ph1 e1_0 eb1_0 b1 vdd vss spacing_monitor_tap
Xtapa1_2 lane1_ph2 e1_2 eb1_2 a1 vdd vss spacing_monitor_tap
Xtapb1_2 lane1_ph2 e1_1 eb1_1 b1 vdd vss spacing_monitor_tap
Xtapa1_3 lane1_ph3 e1_3 eb1_3 a1 vdd vss spacing_monitor_tap
Xtapb1_3 lane1_ph3 e1_2 eb1_2 b1 vdd vss spacing_monitor_tap
Xtapa1_4 lane1_ph4 e1_4 eb1_4 a1 vdd vss spacing_monitor_tap
Xtapb1_4 lane1_ph4 e1_3 eb1_3 b1 vdd vss spacing_monitor_tap
Xtapa1_5 lane1_ph5 e1_5 eb1_5 a1 vdd vss spacing_monitor_tap
Xtapb1_5 lane1_ph5 e1_4 eb1_4 b1 vdd vss spacing_monitor_tap
Xtapa1_6 lane1_ph6 e1_6 eb1_6 a1 vdd vss spacing_monitor_tap
Xtapb1_6 lane1_ph6 e1_5 eb1_5 b1 vdd vss spacing_monitor_tap
Xtapa1_7 lane1_ph7 e1_7 eb1_7 a1 vdd vss spacing_monitor_tap
Xtapb1_7 lane1_ph7 e1_6 eb1_6 b1 vdd vss spacing_monitor_tap
Xtapa2_0 lane2_ph0 e2_0 eb2_0 a2 vdd vss spacing_monitor_tap
Xtapb2_0 lane2_ph0 e2_7 eb2_7 b2 vdd vss spacing_monitor_tap
Xtapa2_1 lane2_ph1 e2_1 eb2_1 a2 vdd vss spacing_monitor_tap
Xtapb2_1 lane2_ph1 e2_0 eb2_0 b2 vdd vss spacing_monitor_tap
Xtapa2_2 lane2_ph2 e2_2 eb2_2 a2 vdd vss spacing_monitor_tap
Xtapb2_2 lane2_ph2 e2_1 eb2_1 b2 vdd vss spacing_monitor_tap
Xtapa2_3 lane2_ph3 e2_3 eb2_3 a2 vdd vss spacing_monitor_tap
Xtapb2_3 lane2_ph3 e2_2 eb2_2 b2 vdd vss spacing_monitor_tap
Xtapa2_4 lane2_ph4 e2_4 eb2_4 a2 vdd vss spacing_monitor_tap
Xtapb2_4 lane2_ph4 e2_3 eb2_3 b2 vdd vss spacing_monitor_tap
Xtapa2_5 lane2_ph5 e2_5 eb2_5 a2 vdd vss spacing_monitor_tap
Xtapb2_5 lane2_ph5 e2_4 eb2_4 b2 vdd vss spacing_monitor_tap
Xtapa2_6 lane2_ph6 e2_6 eb2_6 a2 vdd vss spacing_monitor_tap
Xtapb2_6 lane2_ph6 e2_5 eb2_5 b2 vdd vss spacing_monitor_tap
Xtapa2_7 lane2_ph7 e2_7 eb2_7 a2 vdd vss spacing_monitor_tap
Xtapb2_7 lane2_ph7 e2_6 eb2_6 b2 vdd vss spacing_monitor_tap
Xtapa3_0 lane3_ph0 e3_0 eb3_0 a3 vdd vss spacing_monitor_tap
Xtapb3_0 lane3_ph0 e3_7 eb3_7 b3 vdd vss spacing_monitor_tap
Xtapa3_1 lane3_ph1 e3_1 eb3_1 a3 vdd vss spacing_monitor_tap
Xtapb3_1 lane3_ph1 e3_0 eb3_0 b3 vdd vss spacing_monitor_tap
Xtapa3_2 lane3_ph2 e3_2 eb3_2 a3 vdd vss spacing_monitor_tap
Xtapb3_2 lane3_ph2 e3_1 eb3_1 b3 vdd vss spacing_monitor_tap
Xtapa3_3 lane3_ph3 e3_3 eb3_3 a3 vdd vss spacing_monitor_tap
Xtapb3_3 lane3_ph3 e3_2 eb3_2 b3 vdd vss spacing_monitor_tap
Xtapa3_4 lane3_ph4 e3_4 eb3_4 a3 vdd vss spacing_monitor_tap
Xtapb3_4 lane3_ph4 e3_3 eb3_3 b3 vdd vss spacing_monitor_tap
Xtapa3_5 lane3_ph5 e3_5 eb3_5 a3 vdd vss spacing_monitor_tap
Xtapb3_5 lane3_ph5 e3_4 eb3_4 b3 vdd vss spacing_monitor_tap
Xtapa3_6 lane3_ph6 e3_6 eb3_6 a3 vdd vss spacing_monitor_tap
Xtapb3_6 lane3_ph6 e3_5 eb3_5 b3 vdd vss spacing_monitor_tap
Xtapa3_7 lane3_ph7 e3_7 eb3_7 a3 vdd vss spacing_monitor_tap
Xtapb3_7 lane3_ph7 e3_6 eb3_6 b3 vdd vss spacing_monitor_tap

* idle lane buses held high
Nholda0 a0 en0 vdd vdd pmos_lvt nfin=2
Nholdb0 b0 en0 vdd vdd pmos_lvt nfin=2
Ca0 a0 vss {wire_cap*wire_scale}
Cb0 b0 vss {wire_cap*wire_scale}
Nholda1 a1 en1 vdd vdd pmos_lvt nfin=2
Nholdb1 b1 en1 vdd vdd pmos_lvt nfin=2
Ca1 a1 vss {wire_cap*wire_scale}
Cb1 b1 vss {wire_cap*wire_scale}
Nholda2 a2 en2 vdd vdd pmos_lvt nfin=2
Nholdb2 b2 en2 vdd vdd pmos_lvt nfin=2
Ca2 a2 vss {wire_cap*wire_scale}
Cb2 b2 vss {wire_cap*wire_scale}
Nholda3 a3 en3 vdd vdd pmos_lvt nfin=2
Nholdb3 b3 en3 vdd vdd pmos_lvt nfin=2
Ca3 a3 vss {wire_cap*wire_scale}
Cb3 b3 vss {wire_cap*wire_scale}

* lanes merged, then the pulse from ph k's rise to ph k+1's
Xmerge_a a0 a1 a2 a3 ra vdd vss spacing_monitor_merge
Xmerge_b b0 b1 b2 b3 rb vdd vss spacing_monitor_merge
Xgate ra rb pulse vdd vss spacing_monitor_gate

* level, threshold and decision
Xback pulse code0 code1 code2 code3 code4 code5 code6 zero sample mon_en out vdd vss spacing_monitor_back
.ends spacing_monitor

* Tap on one lane output: a tristate inverter onto its lane's bus
* Each lane output sees two of these and nothing else of the monitor, and a tap's delay offset reads as the
* output's own. Only the falling bus edge is timed. Nx's threshold against the slow lane edge sets most of
* its sigma, and more fins slow the lane edge about as much as they cut the sigma, so Nx stays at 32. The
* enables sit at the bus, so an idle tap shows the bus only static drains whatever its lane output does.
.subckt spacing_monitor_tap x e eb bus vdd vss
Nen bus e mid vss nmos_slvt nfin=24  $ 16 lvt fins gave a third of the tap's sigma at ss
Nx mid x vss vss nmos_slvt nfin=32  $ slvt for overdrive on the lane edge
Npen bus eb up vdd pmos_lvt nfin=8  $ restore, at 4 fins Npx held a fifth of the tap's sigma at ss and at 2 the bus did not restore
Npx up x vdd vdd pmos_lvt nfin=8
Cmid mid vss {wire_cap*wire_scale}
Cup up vss {wire_cap*wire_scale}
.ends spacing_monitor_tap

* Four lane buses into one rising edge; idle buses sit high
.subckt spacing_monitor_merge a0 a1 a2 a3 y vdd vss
Np0 y a0 vdd vdd pmos_lvt nfin=16  $ timed, one for each lane, so its offset is common to a lane's readings
Np1 y a1 vdd vdd pmos_lvt nfin=16
Np2 y a2 vdd vdd pmos_lvt nfin=16
Np3 y a3 vdd vdd pmos_lvt nfin=16
Nn0 y a0 n1 vss nmos_lvt nfin=16  $ restores y in the half cycle, not timed
Nn1 n1 a1 n2 vss nmos_lvt nfin=16
Nn2 n2 a2 n3 vss nmos_lvt nfin=16
Nn3 n3 a3 vss vss nmos_lvt nfin=16
Cn1 n1 vss {wire_cap*wire_scale}
Cn2 n2 vss {wire_cap*wire_scale}
Cn3 n3 vss {wire_cap*wire_scale}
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

* Select decode: en of the chosen lane with mon_en, and e and eb for each lane and pair
* Minimum devices, since a selection holds for a whole search.
.subckt spacing_monitor_decode lane0 lane1 sel0 sel1 sel2 mon_en en0 en1 en2 en3
+ e0_0 e0_1 e0_2 e0_3 e0_4 e0_5 e0_6 e0_7 e1_0 e1_1 e1_2 e1_3 e1_4 e1_5 e1_6 e1_7 e2_0 e2_1 e2_2 e2_3 e2_4 e2_5 e2_6 e2_7 e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7
+ eb0_0 eb0_1 eb0_2 eb0_3 eb0_4 eb0_5 eb0_6 eb0_7 eb1_0 eb1_1 eb1_2 eb1_3 eb1_4 eb1_5 eb1_6 eb1_7 eb2_0 eb2_1 eb2_2 eb2_3 eb2_4 eb2_5 eb2_6 eb2_7 eb3_0 eb3_1 eb3_2 eb3_3 eb3_4 eb3_5 eb3_6 eb3_7 vdd vss
Xil0 lane0 lane0b vdd vss spacing_monitor_inv
Xil1 lane1 lane1b vdd vss spacing_monitor_inv
Xis0 sel0 sel0b vdd vss spacing_monitor_inv
Xis1 sel1 sel1b vdd vss spacing_monitor_inv
Xis2 sel2 sel2b vdd vss spacing_monitor_inv
Xnl0 lane0b lane1b mon_en enb0 vdd vss spacing_monitor_nand3
Xel0 enb0 en0 vdd vss spacing_monitor_inv
Xnl1 lane0 lane1b mon_en enb1 vdd vss spacing_monitor_nand3
Xel1 enb1 en1 vdd vss spacing_monitor_inv
Xnl2 lane0b lane1 mon_en enb2 vdd vss spacing_monitor_nand3
Xel2 enb2 en2 vdd vss spacing_monitor_inv
Xnl3 lane0 lane1 mon_en enb3 vdd vss spacing_monitor_nand3
Xel3 enb3 en3 vdd vss spacing_monitor_inv
Xns0 sel0b sel1b sel2b sb0 vdd vss spacing_monitor_nand3
Xes0 sb0 s0 vdd vss spacing_monitor_inv
Xns1 sel0 sel1b sel2b sb1 vdd vss spacing_monitor_nand3
Xes1 sb1 s1 vdd vss spacing_monitor_inv
Xns2 sel0b sel1 sel2b sb2 vdd vss spacing_monitor_nand3
Xes2 sb2 s2 vdd vss spacing_monitor_inv
Xns3 sel0 sel1 sel2b sb3 vdd vss spacing_monitor_nand3
Xes3 sb3 s3 vdd vss spacing_monitor_inv
Xns4 sel0b sel1b sel2 sb4 vdd vss spacing_monitor_nand3
Xes4 sb4 s4 vdd vss spacing_monitor_inv
Xns5 sel0 sel1b sel2 sb5 vdd vss spacing_monitor_nand3
Xes5 sb5 s5 vdd vss spacing_monitor_inv
Xns6 sel0b sel1 sel2 sb6 vdd vss spacing_monitor_nand3
Xes6 sb6 s6 vdd vss spacing_monitor_inv
Xns7 sel0 sel1 sel2 sb7 vdd vss spacing_monitor_nand3
Xes7 sb7 s7 vdd vss spacing_monitor_inv
Xne0_0 en0 s0 eb0_0 vdd vss spacing_monitor_nand2
Xee0_0 eb0_0 e0_0 vdd vss spacing_monitor_inv
Xne0_1 en0 s1 eb0_1 vdd vss spacing_monitor_nand2
Xee0_1 eb0_1 e0_1 vdd vss spacing_monitor_inv
Xne0_2 en0 s2 eb0_2 vdd vss spacing_monitor_nand2
Xee0_2 eb0_2 e0_2 vdd vss spacing_monitor_inv
Xne0_3 en0 s3 eb0_3 vdd vss spacing_monitor_nand2
Xee0_3 eb0_3 e0_3 vdd vss spacing_monitor_inv
Xne0_4 en0 s4 eb0_4 vdd vss spacing_monitor_nand2
Xee0_4 eb0_4 e0_4 vdd vss spacing_monitor_inv
Xne0_5 en0 s5 eb0_5 vdd vss spacing_monitor_nand2
Xee0_5 eb0_5 e0_5 vdd vss spacing_monitor_inv
Xne0_6 en0 s6 eb0_6 vdd vss spacing_monitor_nand2
Xee0_6 eb0_6 e0_6 vdd vss spacing_monitor_inv
Xne0_7 en0 s7 eb0_7 vdd vss spacing_monitor_nand2
Xee0_7 eb0_7 e0_7 vdd vss spacing_monitor_inv
Xne1_0 en1 s0 eb1_0 vdd vss spacing_monitor_nand2
Xee1_0 eb1_0 e1_0 vdd vss spacing_monitor_inv
Xne1_1 en1 s1 eb1_1 vdd vss spacing_monitor_nand2
Xee1_1 eb1_1 e1_1 vdd vss spacing_monitor_inv
Xne1_2 en1 s2 eb1_2 vdd vss spacing_monitor_nand2
Xee1_2 eb1_2 e1_2 vdd vss spacing_monitor_inv
Xne1_3 en1 s3 eb1_3 vdd vss spacing_monitor_nand2
Xee1_3 eb1_3 e1_3 vdd vss spacing_monitor_inv
Xne1_4 en1 s4 eb1_4 vdd vss spacing_monitor_nand2
Xee1_4 eb1_4 e1_4 vdd vss spacing_monitor_inv
Xne1_5 en1 s5 eb1_5 vdd vss spacing_monitor_nand2
Xee1_5 eb1_5 e1_5 vdd vss spacing_monitor_inv
Xne1_6 en1 s6 eb1_6 vdd vss spacing_monitor_nand2
Xee1_6 eb1_6 e1_6 vdd vss spacing_monitor_inv
Xne1_7 en1 s7 eb1_7 vdd vss spacing_monitor_nand2
Xee1_7 eb1_7 e1_7 vdd vss spacing_monitor_inv
Xne2_0 en2 s0 eb2_0 vdd vss spacing_monitor_nand2
Xee2_0 eb2_0 e2_0 vdd vss spacing_monitor_inv
Xne2_1 en2 s1 eb2_1 vdd vss spacing_monitor_nand2
Xee2_1 eb2_1 e2_1 vdd vss spacing_monitor_inv
Xne2_2 en2 s2 eb2_2 vdd vss spacing_monitor_nand2
Xee2_2 eb2_2 e2_2 vdd vss spacing_monitor_inv
Xne2_3 en2 s3 eb2_3 vdd vss spacing_monitor_nand2
Xee2_3 eb2_3 e2_3 vdd vss spacing_monitor_inv
Xne2_4 en2 s4 eb2_4 vdd vss spacing_monitor_nand2
Xee2_4 eb2_4 e2_4 vdd vss spacing_monitor_inv
Xne2_5 en2 s5 eb2_5 vdd vss spacing_monitor_nand2
Xee2_5 eb2_5 e2_5 vdd vss spacing_monitor_inv
Xne2_6 en2 s6 eb2_6 vdd vss spacing_monitor_nand2
Xee2_6 eb2_6 e2_6 vdd vss spacing_monitor_inv
Xne2_7 en2 s7 eb2_7 vdd vss spacing_monitor_nand2
Xee2_7 eb2_7 e2_7 vdd vss spacing_monitor_inv
Xne3_0 en3 s0 eb3_0 vdd vss spacing_monitor_nand2
Xee3_0 eb3_0 e3_0 vdd vss spacing_monitor_inv
Xne3_1 en3 s1 eb3_1 vdd vss spacing_monitor_nand2
Xee3_1 eb3_1 e3_1 vdd vss spacing_monitor_inv
Xne3_2 en3 s2 eb3_2 vdd vss spacing_monitor_nand2
Xee3_2 eb3_2 e3_2 vdd vss spacing_monitor_inv
Xne3_3 en3 s3 eb3_3 vdd vss spacing_monitor_nand2
Xee3_3 eb3_3 e3_3 vdd vss spacing_monitor_inv
Xne3_4 en3 s4 eb3_4 vdd vss spacing_monitor_nand2
Xee3_4 eb3_4 e3_4 vdd vss spacing_monitor_inv
Xne3_5 en3 s5 eb3_5 vdd vss spacing_monitor_nand2
Xee3_5 eb3_5 e3_5 vdd vss spacing_monitor_inv
Xne3_6 en3 s6 eb3_6 vdd vss spacing_monitor_nand2
Xee3_6 eb3_6 e3_6 vdd vss spacing_monitor_inv
Xne3_7 en3 s7 eb3_7 vdd vss spacing_monitor_nand2
Xee3_7 eb3_7 e3_7 vdd vss spacing_monitor_inv
.ends spacing_monitor_decode

.subckt spacing_monitor_inv a y vdd vss
Nn y a vss vss nmos_lvt nfin=2
Np y a vdd vdd pmos_lvt nfin=2
Cy y vss {wire_cap*wire_scale}
.ends spacing_monitor_inv

.subckt spacing_monitor_nand2 a b y vdd vss
Nna y a m vss nmos_lvt nfin=2
Nnb m b vss vss nmos_lvt nfin=2
Npa y a vdd vdd pmos_lvt nfin=2
Npb y b vdd vdd pmos_lvt nfin=2
Cm m vss {wire_cap*wire_scale}
Cy y vss {wire_cap*wire_scale}
.ends spacing_monitor_nand2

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
