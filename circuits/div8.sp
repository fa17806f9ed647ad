* Divide-by-8 from three TSPC toggle stages
.subckt div8 clk out vdd vss

Xt1 clk q1 vdd vss div8_toggle
Xi1 q1 c2 vdd vss div8_inverter
Xt2 c2 q2 vdd vss div8_toggle
Xi2 q2 c3 vdd vss div8_inverter
Xt3 c3 q3 vdd vss div8_toggle

* output pair, so that out is driven in both clock phases
Xi3 q3 q3bar vdd vss div8_inverter
Nout_p out q3bar vdd vdd pmos_lvt nfin=2 $ drives the counter's input flop
Nout_n out q3bar vss vss nmos_lvt nfin=2 $ matched to the p device

Cq1 q1 vss {wire_cap*wire_scale}
Cc2 c2 vss {wire_cap*wire_scale}
Cq2 q2 vss {wire_cap*wire_scale}
Cc3 c3 vss {wire_cap*wire_scale}
Cq3 q3 vss {wire_cap*wire_scale}
Cq3bar q3bar vss {wire_cap*wire_scale}
Cout out vss {wire_cap*wire_scale}
.ends div8

* positive-edge TSPC flop with q fed back as d, so q toggles on each rising clk edge
.subckt div8_toggle clk q vdd vss

* first stage, transparent while clk is low
Np1 s1 q vdd vdd pmos_lvt nfin=2 $ two in series charge x within half an 8 GHz cycle
Np2 x clk s1 vdd pmos_lvt nfin=2 $ same stack
Nn1 x q vss vss nmos_lvt nfin=1 $ single device to ground

* precharged second stage
Nq1 y clk vdd vdd pmos_lvt nfin=1 $ precharge has the whole low phase
Nq2 y x s2 vss nmos_lvt nfin=2 $ two in series discharge y right after the edge
Nq3 s2 clk vss vss nmos_lvt nfin=2 $ same stack

* output stage
Nr1 q y vdd vdd pmos_lvt nfin=2 $ pulls q up right after y falls
Nr2 q clk s3 vss nmos_lvt nfin=2 $ two in series pull q down
Nr3 s3 y vss vss nmos_lvt nfin=2 $ same stack

Cs1 s1 vss {wire_cap*wire_scale}
Cx x vss {wire_cap*wire_scale}
Cy y vss {wire_cap*wire_scale}
Cs2 s2 vss {wire_cap*wire_scale}
Cs3 s3 vss {wire_cap*wire_scale}
.ends div8_toggle

.subckt div8_inverter in out vdd vss
Np out in vdd vdd pmos_lvt nfin=2 $ next stage clock is seven fins of gate
Nn out in vss vss nmos_lvt nfin=2 $ matched to the p device
.ends div8_inverter
