* Reference current mirror and clamp ladder
.subckt bias iref vref ibias vlo vmid vhi vdd vss

* iref mirror, 1:1 into the pump's ibias
Nd1 iref iref md1 vss nmos_slvt nfin=30 $ same stack and density as the pump's n reference
Nd2 md1 iref md2 vss nmos_lvt nfin=30 $ stack length
Nd3 md2 iref vss vss nmos_lvt nfin=30 $ stack length
No1 ibias iref mo1 vss nmos_slvt nfin=30 $ matches the diode, 10 uA
No2 mo1 iref mo2 vss nmos_lvt nfin=30 $ stack length
No3 mo2 iref vss vss nmos_lvt nfin=30 $ stack length

* ladder across vref, 200 kOhm in all: 2 uA of load, so a 1 kOhm vref source costs 0.5% of the span
Rtop vref vhi {25k*res_scale}
Rhi vhi vmid {50k*res_scale}
Rmid vmid vlo {50k*res_scale}
Rlo vlo vss {75k*res_scale}

Cmd1 md1 vss {wire_cap*wire_scale}
Cmd2 md2 vss {wire_cap*wire_scale}
Cmo1 mo1 vss {wire_cap*wire_scale}
Cmo2 mo2 vss {wire_cap*wire_scale}
Cibias ibias vss {wire_cap*wire_scale}
Cvlo vlo vss {wire_cap*wire_scale}
Cvmid vmid vss {wire_cap*wire_scale}
Cvhi vhi vss {wire_cap*wire_scale}
.ends bias
