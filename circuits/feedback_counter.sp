* Pulse-swallow counter for N = 2P + S, a programmable Johnson counter of P states
.subckt feedback_counter clk n0 n1 n2 n3 n4 mc fb vdd vss

* taps: P = 5 uses j2 and j3, P = 6 j3, P = 7 j3 and j4, P = 8 j4
* j1 <- not (n3 j3 + n4 j4 + n1 (n2 j4 + n2bar j2)), decoded inside the first flop
Nn2bar_p n2bar n2 vdd vdd pmos_lvt nfin=1 $ static code, smallest device
Nn2bar_n n2bar n2 vss vss nmos_lvt nfin=1 $ static code
Xj1 n1 n2 n2bar n3 n4 j2 j3 j4 clk j1 vdd vss feedback_counter_tap_flop

* j2 <- j1
Nj1bar_p j1bar j1 vdd vdd pmos_lvt nfin=2 $ drives the j2 flop, mc and the fb driver
Nj1bar_n j1bar j1 vss vss nmos_lvt nfin=2 $ matched to the p device
Xj2 j1bar clk j2 vdd vss feedback_counter_flop

* j3 <- j2 and (j3 or j1), which pulls every stray state into the count
Nd3_p1 d3 j2 vdd vdd pmos_lvt nfin=1 $ oai21 input, one flop load
Nd3_p2 d3s j3 vdd vdd pmos_lvt nfin=1 $ oai21 series pair
Nd3_p3 d3 j1 d3s vdd pmos_lvt nfin=1 $ oai21 series pair
Nd3_n1 d3 j2 d3n vss nmos_lvt nfin=1 $ oai21 series device
Nd3_n2 d3n j3 vss vss nmos_lvt nfin=1 $ oai21 parallel pair
Nd3_n3 d3n j1 vss vss nmos_lvt nfin=1 $ oai21 parallel pair
Xj3 d3 clk j3 vdd vss feedback_counter_flop

* j4 <- j3
Nj3bar_p j3bar j3 vdd vdd pmos_lvt nfin=1 $ one flop load
Nj3bar_n j3bar j3 vss vss nmos_lvt nfin=1 $ matched to the p device
Xj4 j3bar clk j4 vdd vss feedback_counter_flop

* mc = n0 and j1 and not j2, one prescaler cycle a period
Nn0bar_p n0bar n0 vdd vdd pmos_lvt nfin=1 $ static code
Nn0bar_n n0bar n0 vss vss nmos_lvt nfin=1 $ static code
Nmc_p1 mcs1 n0bar vdd vdd pmos_lvt nfin=2 $ nor3 stack of three
Nmc_p2 mcs2 j1bar mcs1 vdd pmos_lvt nfin=2 $ same stack
Nmc_p3 mc j2 mcs2 vdd pmos_lvt nfin=2 $ same stack
Nmc_n1 mc n0bar vss vss nmos_lvt nfin=1 $ nor3 pull-down
Nmc_n2 mc j1bar vss vss nmos_lvt nfin=1 $ nor3 pull-down
Nmc_n3 mc j2 vss vss nmos_lvt nfin=1 $ nor3 pull-down

* fb follows j1, a flop output, so it has one clean edge a period
Nfb_p fb j1bar vdd vdd pmos_lvt nfin=4 $ drives the PFD input and its wire
Nfb_n fb j1bar vss vss nmos_lvt nfin=4 $ matched to the p device

Cn2bar n2bar vss {wire_cap*wire_scale}
Cj1 j1 vss {wire_cap*wire_scale}
Cj1bar j1bar vss {wire_cap*wire_scale}
Cj2 j2 vss {wire_cap*wire_scale}
Cd3 d3 vss {wire_cap*wire_scale}
Cd3s d3s vss {wire_cap*wire_scale}
Cd3n d3n vss {wire_cap*wire_scale}
Cj3 j3 vss {wire_cap*wire_scale}
Cj3bar j3bar vss {wire_cap*wire_scale}
Cj4 j4 vss {wire_cap*wire_scale}
Cn0bar n0bar vss {wire_cap*wire_scale}
Cmcs1 mcs1 vss {wire_cap*wire_scale}
Cmcs2 mcs2 vss {wire_cap*wire_scale}
Cmc mc vss {wire_cap*wire_scale}
Cfb fb vss {wire_cap*wire_scale}
.ends feedback_counter

* positive-edge TSPC flop, q takes not d at the rising edge
.subckt feedback_counter_flop d clk q vdd vss

* first stage, transparent while clk is low
Np1 s1 d vdd vdd pmos_lvt nfin=2 $ two in series charge x within one low phase
Np2 x clk s1 vdd pmos_lvt nfin=2 $ same stack
Nn1 x d vss vss nmos_lvt nfin=1 $ single device to ground

* precharged second stage
Nq1 y clk vdd vdd pmos_lvt nfin=1 $ precharge has the whole low phase
Nq2 y x s2 vss nmos_lvt nfin=2 $ two in series discharge y after the edge
Nq3 s2 clk vss vss nmos_lvt nfin=2 $ same stack

* output stage
Nr1 q y vdd vdd pmos_lvt nfin=2 $ pulls q up after y falls
Nr2 q clk s3 vss nmos_lvt nfin=2 $ two in series pull q down
Nr3 s3 y vss vss nmos_lvt nfin=2 $ same stack

Cs1 s1 vss {wire_cap*wire_scale}
Cx x vss {wire_cap*wire_scale}
Cy y vss {wire_cap*wire_scale}
Cs2 s2 vss {wire_cap*wire_scale}
Cs3 s3 vss {wire_cap*wire_scale}
.ends feedback_counter_flop

* TSPC flop whose first stage decodes the Johnson taps: q takes not (n3 j3 + n4 j4 + n1 (n2 j4 + n2bar j2))
.subckt feedback_counter_tap_flop n1 n2 n2bar n3 n4 j2 j3 j4 clk q vdd vss

* first stage, transparent while clk is low
Np1 s1 n3 vdd vdd pmos_lvt nfin=3 $ five-deep pull-up must charge x within one 125 ps low phase
Np2 s1 j3 vdd vdd pmos_lvt nfin=3 $ same
Np3 s2 n4 s1 vdd pmos_lvt nfin=3 $ same
Np4 s2 j4 s1 vdd pmos_lvt nfin=3 $ same
Np5 s4 n1 s2 vdd pmos_lvt nfin=3 $ bypass of the two groups below
Np6 s3 n2 s2 vdd pmos_lvt nfin=3 $ same stack as Np1
Np7 s3 j4 s2 vdd pmos_lvt nfin=3 $ same
Np8 s4 n2bar s3 vdd pmos_lvt nfin=3 $ same
Np9 s4 j2 s3 vdd pmos_lvt nfin=3 $ same
Np10 x clk s4 vdd pmos_lvt nfin=3 $ same
Nn1 x n3 t1 vss nmos_lvt nfin=1 $ series pair, one low phase is ample
Nn2 t1 j3 vss vss nmos_lvt nfin=1 $ same
Nn3 x n4 t2 vss nmos_lvt nfin=1 $ same
Nn4 t2 j4 vss vss nmos_lvt nfin=1 $ same
Nn5 x n1 t3 vss nmos_lvt nfin=1 $ shared by the two branches below
Nn6 t3 n2 t4 vss nmos_lvt nfin=1 $ three in series, still ample
Nn7 t4 j4 vss vss nmos_lvt nfin=1 $ same
Nn8 t3 n2bar t5 vss nmos_lvt nfin=1 $ same
Nn9 t5 j2 vss vss nmos_lvt nfin=1 $ same

* precharged second stage
Nq1 y clk vdd vdd pmos_lvt nfin=1 $ precharge has the whole low phase
Nq2 y x s5 vss nmos_lvt nfin=2 $ two in series discharge y after the edge
Nq3 s5 clk vss vss nmos_lvt nfin=2 $ same stack

* output stage
Nr1 q y vdd vdd pmos_lvt nfin=2 $ pulls q up after y falls
Nr2 q clk s6 vss nmos_lvt nfin=2 $ two in series pull q down
Nr3 s6 y vss vss nmos_lvt nfin=2 $ same stack

Cs1 s1 vss {wire_cap*wire_scale}
Cs2 s2 vss {wire_cap*wire_scale}
Cs3 s3 vss {wire_cap*wire_scale}
Cs4 s4 vss {wire_cap*wire_scale}
Cx x vss {wire_cap*wire_scale}
Ct1 t1 vss {wire_cap*wire_scale}
Ct2 t2 vss {wire_cap*wire_scale}
Ct3 t3 vss {wire_cap*wire_scale}
Ct4 t4 vss {wire_cap*wire_scale}
Ct5 t5 vss {wire_cap*wire_scale}
Cy y vss {wire_cap*wire_scale}
Cs5 s5 vss {wire_cap*wire_scale}
Cs6 s6 vss {wire_cap*wire_scale}
.ends feedback_counter_tap_flop
