* TSPC divide-by-2/3 prescaler
.subckt prescaler clk mc out vdd vss

* state (a, b): a <- nor(a, b), b <- a and mc
Xa a b clk a vdd vss prescaler_nor_flop
Xb abar mcbar clk b vdd vss prescaler_nor_flop

Nabar_p abar a vdd vdd pmos_lvt nfin=2 $ one flop input, kept light for the a path
Nabar_n abar a vss vss nmos_lvt nfin=2 $ matched to the p device
Nmcbar_p mcbar mc vdd vdd pmos_lvt nfin=1 $ mc moves once a prescaler cycle, smallest device
Nmcbar_n mcbar mc vss vss nmos_lvt nfin=1 $ smallest device

* out rises as a falls, two or more clk cycles before mc is sampled again
Nout_p out a vdd vdd pmos_lvt nfin=4 $ drives four counter flop clocks
Nout_n out a vss vss nmos_lvt nfin=4 $ matched to the p device

Ca a vss {wire_cap*wire_scale}
Cb b vss {wire_cap*wire_scale}
Cabar abar vss {wire_cap*wire_scale}
Cmcbar mcbar vss {wire_cap*wire_scale}
Cout out vss {wire_cap*wire_scale}
.ends prescaler

* positive-edge TSPC flop whose first stage is a NOR, so q takes nor(d1, d2) at the rising edge
.subckt prescaler_nor_flop d1 d2 clk q vdd vss

* first stage, transparent while clk is low
Np1 s1 d1 vdd vdd pmos_lvt nfin=3 $ three in series must charge x within half an 8 GHz cycle
Np2 s2 d2 s1 vdd pmos_lvt nfin=3 $ same stack
Np3 x clk s2 vdd pmos_lvt nfin=3 $ same stack
Nn1 x d1 vss vss nmos_lvt nfin=2 $ single device to ground, enough for the pull-down
Nn2 x d2 vss vss nmos_lvt nfin=2 $ same

* precharged second stage
Nq1 y clk vdd vdd pmos_lvt nfin=2 $ precharge has the whole low phase
Nq2 y x s3 vss nmos_lvt nfin=3 $ two in series discharge y right after the edge
Nq3 s3 clk vss vss nmos_lvt nfin=3 $ same stack

* output stage
Nr1 q y vdd vdd pmos_lvt nfin=3 $ pulls q up right after y falls
Nr2 q clk s4 vss nmos_lvt nfin=3 $ two in series pull q down
Nr3 s4 y vss vss nmos_lvt nfin=3 $ same stack

Cs1 s1 vss {wire_cap*wire_scale}
Cs2 s2 vss {wire_cap*wire_scale}
Cx x vss {wire_cap*wire_scale}
Cy y vss {wire_cap*wire_scale}
Cs3 s3 vss {wire_cap*wire_scale}
Cs4 s4 vss {wire_cap*wire_scale}
.ends prescaler_nor_flop
