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
