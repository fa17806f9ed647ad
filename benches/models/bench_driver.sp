* Clock driver of the benches: an inverter pair that gives a source impedance and real edges
.subckt bench_driver in out vdd vss
Nn1 mid in vss vss nmos_lvt nfin=4
Np1 mid in vdd vdd pmos_lvt nfin=4
Nn2 out mid vss vss nmos_lvt nfin=4
Np2 out mid vdd vdd pmos_lvt nfin=4
Cmid mid vss {wire_cap*wire_scale}
Cout out vss {wire_cap*wire_scale}
.ends
