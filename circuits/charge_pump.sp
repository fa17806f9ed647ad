* Current-steering charge pump with a 4-bit trim and a unity-gain dummy branch
.subckt charge_pump up upb dn dnb trim0 trim1 trim2 trim3 ibias vcp vdd vss

* Every current source is a three-high stack, slvt on the drain side and lvt below it. The stack
* acts as a long channel and the slvt device as a self-cascode, which keeps the sink within 3% at tt
* down to vcp = 0.15 V, where a true cascode has no room.

* reference at ibias, 10 uA from the bias block
Xref ibias ibias vdd vss charge_pump_pstack nfin=34 $ 34 units, so code 8 mirrors 1:1

* trim mirror, 26 units always on and binary-weighted units switched in
Xbase nref ibias vdd vss charge_pump_pstack nfin=26 $ base sets the largest step to 1/26 = 3.8%
Xbit0 s0 ibias vdd vss charge_pump_pstack nfin=1 $ one unit
Xbit1 s1 ibias vdd vss charge_pump_pstack nfin=2 $ two units
Xbit2 s2 ibias vdd vss charge_pump_pstack nfin=4 $ four units
Xbit3 s3 ibias vdd vss charge_pump_pstack nfin=8 $ eight units
Nsw0 s0 trim0 nref vss nmos_lvt nfin=2 $ carries under 1 uA, drop is negligible
Nsw1 s1 trim1 nref vss nmos_lvt nfin=2 $ same
Nsw2 s2 trim2 nref vss nmos_lvt nfin=2 $ same
Nsw3 s3 trim3 nref vss nmos_lvt nfin=4 $ carries 2.4 uA

* n-side reference and the up sink
Xnref nref nref vss charge_pump_nstack nfin=30 $ 10 uA at code 8, same density as the sink
Xsink xu nref vss charge_pump_nstack nfin=121 $ 40 uA at code 8, deep subthreshold for headroom, one fin over 4:1 for its lower vds
Xnmirror pref nref vss charge_pump_nstack nfin=30 $ copies the trimmed current to the p side

* p-side reference and the dn source
Xpref pref pref vdd vss charge_pump_pstack nfin=30 $ 10 uA, same density as the source
Xsource xd pref vdd vss charge_pump_pstack nfin=119 $ 40 uA at code 8, one fin under 4:1 for its higher vsd

* steering switches, all n-type because vcp stays below 0.35 V
Nup_on vcp up xu vss nmos_slvt nfin=16 $ 40 uA with a drop of about 16 mV at tt
Nup_off dummy upb xu vss nmos_slvt nfin=16 $ matches the on switch
Ndn_on xd dn vcp vss nmos_slvt nfin=16 $ same as the up side
Ndn_off xd dnb dummy vss nmos_slvt nfin=16 $ matches the on switch

* dummy buffer, p-input pair with a mirror load in unity gain
Ntail tail pref vdd vdd pmos_lvt nfin=120 $ about 100 uA, so the buffer can take a whole steered current
Nin_p o1 vcp tail vdd pmos_slvt nfin=64 $ wide for a low vsg at vcp = 0.35 V
Nin_n dummy dummy tail vdd pmos_slvt nfin=64 $ same as the other input
Nload_d o1 o1 vss vss nmos_lvt nfin=32 $ mirror load, saturated at dummy = 0.15 V
Nload_o dummy o1 vss vss nmos_lvt nfin=32 $ same
Cdummy dummy vss {50f*cap_scale} $ holds the dummy node over the steering edges

Cnref nref vss {wire_cap*wire_scale}
Cpref pref vss {wire_cap*wire_scale}
Cs0 s0 vss {wire_cap*wire_scale}
Cs1 s1 vss {wire_cap*wire_scale}
Cs2 s2 vss {wire_cap*wire_scale}
Cs3 s3 vss {wire_cap*wire_scale}
Cxu xu vss {wire_cap*wire_scale}
Cxd xd vss {wire_cap*wire_scale}
Cdummy_wire dummy vss {wire_cap*wire_scale}
Ctail tail vss {wire_cap*wire_scale}
Co1 o1 vss {wire_cap*wire_scale}
Cvcp vcp vss {wire_cap*wire_scale}
.ends charge_pump

* three-high n stack from d to the rail s, gate g
.subckt charge_pump_nstack d g s nfin=1
Nn1 d g m1 s nmos_slvt nfin={nfin} $ self-cascode on the drain side
Nn2 m1 g m2 s nmos_lvt nfin={nfin} $ stack length
Nn3 m2 g s s nmos_lvt nfin={nfin} $ stack length
Cm1 m1 s {wire_cap*wire_scale}
Cm2 m2 s {wire_cap*wire_scale}
.ends charge_pump_nstack

* three-high p stack from the rail s to d, gate g, wire loads to gnd
.subckt charge_pump_pstack d g s gnd nfin=1
Np1 d g m1 s pmos_slvt nfin={nfin} $ self-cascode on the drain side
Np2 m1 g m2 s pmos_lvt nfin={nfin} $ stack length
Np3 m2 g s s pmos_lvt nfin={nfin} $ stack length
Cm1 m1 gnd {wire_cap*wire_scale}
Cm2 m2 gnd {wire_cap*wire_scale}
.ends charge_pump_pstack
