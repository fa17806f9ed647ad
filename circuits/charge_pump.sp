* Current-steering charge pump with a geometric 4-bit trim and a unity-gain dummy branch
.subckt charge_pump up upb dn dnb trim0 trim1 trim2 trim3 ibias vcp vdd vss

* Trim law, the one place to change it. Each code step scales both currents by trim_step. The two high
* bits add n units to the coarse mirror (exact factors of trim_step to the fourth), the two low bits take
* p units out of the p diode (exact factors of trim_step), so the two multiply. Code 3, with every unit
* off, gives the 40 uA that the filter was sized for.
.param trim_step=1.075 trim_group={pow(trim_step,4)}
.param coarse_fins=3840 pdiode_fins=3520 ndiode_fins=4160

* coarse mirror, 16:1 from the iref diode at the same density
Xcoarse pgate ibias vss charge_pump_nstack nfin={coarse_fins} $ 160 uA at code 3, 92160 fin gates for its share of the spread
Xcoarse1 c1 ibias vss charge_pump_nstack nfin={floor(coarse_fins*(trim_group-1)+0.5)} $ on from code 4
Xcoarse2 c2 ibias vss charge_pump_nstack nfin={floor(coarse_fins*(trim_group*trim_group-trim_group)+0.5)} $ on from code 8
Xcoarse3 c3 ibias vss charge_pump_nstack nfin={floor(coarse_fins*(pow(trim_group,3)-trim_group*trim_group)+0.5)} $ on from code 12
Ncoarse1a pgate trim2 c1 vss nmos_lvt nfin=40 $ lvt, because an off slvt switch leaked 0.5 uA into its running unit at ss
Ncoarse1b pgate trim3 c1 vss nmos_lvt nfin=40
Ncoarse2 pgate trim3 c2 vss nmos_lvt nfin=64
Ncoarse3a pgate trim3 e3 vss nmos_lvt nfin=80 $ in series, on only at codes 12 to 15
Ncoarse3b e3 trim2 c3 vss nmos_lvt nfin=80

* p diode, its fine units on below code 4k+3
Xpdiode pgate pgate vdd vss charge_pump_pstack nfin={pdiode_fins} $ 381 uA at code 15 at 2.6 uA a fin of unit length, the density that keeps the source's compliance at vcp = 0.38 V at ss
Xfine1 f1 pgate vdd vss charge_pump_pstack nfin={floor(pdiode_fins*(trim_step-1)+0.5)} $ as long as the diode, so the units scale with their fins
Xfine2 f2 pgate vdd vss charge_pump_pstack nfin={floor(pdiode_fins*(trim_step*trim_step-trim_step)+0.5)}
Xfine3 f3 pgate vdd vss charge_pump_pstack nfin={floor(pdiode_fins*(pow(trim_step,3)-trim_step*trim_step)+0.5)}
Nfine1a f1 low0 pgate vss nmos_slvt nfin=20 $ n-type on the inverted bits, because with p switches the fine steps came out at 7.1% at ss
Nfine1b f1 low1 pgate vss nmos_slvt nfin=20
Nfine2 f2 low1 pgate vss nmos_slvt nfin=20
Nfine3a f3 low1 h3 vss nmos_slvt nfin=32 $ in series, on only at code 4k
Nfine3b h3 low0 pgate vss nmos_slvt nfin=32
Xlow0 trim0 low0 vdd vss charge_pump_inv
Xlow1 trim1 low1 vdd vss charge_pump_inv

* dn source, and the feeder to the n diode
Xsource xd pgate vdd vss charge_pump_plong nfin=1320 $ 1:4 to the p diode, longer for its share of the spread
Xfeed ngate pgate vdd vss charge_pump_pstack nfin={pdiode_fins} $ 1:1, four times the sink, which cuts the share of the feeder and n diode in the up spread

* up sink
Xndiode ngate ngate vss charge_pump_nstack nfin={ndiode_fins} $ 381 uA at code 15 at 2.2 uA a fin of unit length, the density that keeps the sink's compliance at vcp = 0.22 V at ss
Xsink xu ngate vss charge_pump_nlong nfin=1560 $ 1:4 to the n diode, longer for its share of the spread

* steering switches, all n-type because vcp stays below 0.4 V
Nup_on vcp up xu vss nmos_slvt nfin=48 $ about 20 mV of drop at 95 uA and ss, part of the sink's headroom
Nup_off dummy upb xu vss nmos_slvt nfin=48
Ndn_on xd dn vcp vss nmos_slvt nfin=48
Ndn_off xd dnb dummy vss nmos_slvt nfin=48

* dummy buffer, a two-stage amplifier in unity gain
* Both first-stage drains sit at one nmos vgs, so the pair carries no systematic offset, and the second
* stage's gain holds dummy within 2 mV of vcp over the vtune window at every code.
Ntail1 tail pgate mt1 vdd pmos_lvt nfin=210 $ short stack on the p diode, about twice Icp at every code
Ntail2 mt1 pgate mt2 vdd pmos_lvt nfin=210
Ntail3 mt2 pgate vdd vdd pmos_lvt nfin=210
Nin_f o1 dummy tail vdd pmos_slvt nfin=64 $ wide for a low vsg at vcp = 0.38 V
Nin_r x vcp tail vdd pmos_slvt nfin=64
Nload_d o1 o1 vss vss nmos_lvt nfin=32 $ mirror load
Nload_o x o1 vss vss nmos_lvt nfin=32
Nsource1 dummy pgate ms1 vdd pmos_lvt nfin=420 $ twice the tail, so the output can source a whole steered current
Nsource2 ms1 pgate ms2 vdd pmos_lvt nfin=420
Nsource3 ms2 pgate vdd vdd pmos_lvt nfin=420
Nsink dummy x vss vss nmos_lvt nfin=128 $ four times the load at four times its current, so x sits at o1
Ccomp dummy zc {100f*cap_scale} $ Miller compensation, about 1.6 GHz of unity gain against 4 mS into the dummy node
Rzero zc x {250*res_scale} $ about 1/gm of Nsink, which cancels the right-half-plane zero
Cdummy dummy vss {500f*cap_scale} $ holds dummy within 2 mV while fb leads ref by 20 ps, faster than the buffer

Cibias ibias vss {wire_cap*wire_scale}
Cpgate pgate vss {wire_cap*wire_scale}
Cngate ngate vss {wire_cap*wire_scale}
Cc1 c1 vss {wire_cap*wire_scale}
Cc2 c2 vss {wire_cap*wire_scale}
Cc3 c3 vss {wire_cap*wire_scale}
Ce3 e3 vss {wire_cap*wire_scale}
Cf1 f1 vss {wire_cap*wire_scale}
Cf2 f2 vss {wire_cap*wire_scale}
Cf3 f3 vss {wire_cap*wire_scale}
Ch3 h3 vss {wire_cap*wire_scale}
Clow0 low0 vss {wire_cap*wire_scale}
Clow1 low1 vss {wire_cap*wire_scale}
Cxu xu vss {wire_cap*wire_scale}
Cxd xd vss {wire_cap*wire_scale}
Cdummy_wire dummy vss {wire_cap*wire_scale}
Ctail tail vss {wire_cap*wire_scale}
Cmt1 mt1 vss {wire_cap*wire_scale}
Cmt2 mt2 vss {wire_cap*wire_scale}
Co1 o1 vss {wire_cap*wire_scale}
Cx x vss {wire_cap*wire_scale}
Czc zc vss {wire_cap*wire_scale}
Cms1 ms1 vss {wire_cap*wire_scale}
Cms2 ms2 vss {wire_cap*wire_scale}
Cvcp vcp vss {wire_cap*wire_scale}
.ends charge_pump

* trim bit inverter
.subckt charge_pump_inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 $ kit-style, static code
Nn y a vss vss nmos_lvt nfin=2
.ends charge_pump_inv

* twenty-four-high n stack from d to the rail s, gate g
.subckt charge_pump_nstack d g s nfin=1
Nn1 d g m1 s nmos_lvt nfin={nfin} $ one gate length each, so the stack is the long channel
Nn2 m1 g m2 s nmos_lvt nfin={nfin}
Nn3 m2 g m3 s nmos_lvt nfin={nfin}
Nn4 m3 g m4 s nmos_lvt nfin={nfin}
Nn5 m4 g m5 s nmos_lvt nfin={nfin}
Nn6 m5 g m6 s nmos_lvt nfin={nfin}
Nn7 m6 g m7 s nmos_lvt nfin={nfin}
Nn8 m7 g m8 s nmos_lvt nfin={nfin}
Nn9 m8 g m9 s nmos_lvt nfin={nfin}
Nn10 m9 g m10 s nmos_lvt nfin={nfin}
Nn11 m10 g m11 s nmos_lvt nfin={nfin}
Nn12 m11 g m12 s nmos_lvt nfin={nfin}
Nn13 m12 g m13 s nmos_lvt nfin={nfin}
Nn14 m13 g m14 s nmos_lvt nfin={nfin}
Nn15 m14 g m15 s nmos_lvt nfin={nfin}
Nn16 m15 g m16 s nmos_lvt nfin={nfin}
Nn17 m16 g m17 s nmos_lvt nfin={nfin}
Nn18 m17 g m18 s nmos_lvt nfin={nfin}
Nn19 m18 g m19 s nmos_lvt nfin={nfin}
Nn20 m19 g m20 s nmos_lvt nfin={nfin}
Nn21 m20 g m21 s nmos_lvt nfin={nfin}
Nn22 m21 g m22 s nmos_lvt nfin={nfin}
Nn23 m22 g m23 s nmos_lvt nfin={nfin}
Nn24 m23 g s s nmos_lvt nfin={nfin}
Cm1 m1 s {wire_cap*wire_scale}
Cm2 m2 s {wire_cap*wire_scale}
Cm3 m3 s {wire_cap*wire_scale}
Cm4 m4 s {wire_cap*wire_scale}
Cm5 m5 s {wire_cap*wire_scale}
Cm6 m6 s {wire_cap*wire_scale}
Cm7 m7 s {wire_cap*wire_scale}
Cm8 m8 s {wire_cap*wire_scale}
Cm9 m9 s {wire_cap*wire_scale}
Cm10 m10 s {wire_cap*wire_scale}
Cm11 m11 s {wire_cap*wire_scale}
Cm12 m12 s {wire_cap*wire_scale}
Cm13 m13 s {wire_cap*wire_scale}
Cm14 m14 s {wire_cap*wire_scale}
Cm15 m15 s {wire_cap*wire_scale}
Cm16 m16 s {wire_cap*wire_scale}
Cm17 m17 s {wire_cap*wire_scale}
Cm18 m18 s {wire_cap*wire_scale}
Cm19 m19 s {wire_cap*wire_scale}
Cm20 m20 s {wire_cap*wire_scale}
Cm21 m21 s {wire_cap*wire_scale}
Cm22 m22 s {wire_cap*wire_scale}
Cm23 m23 s {wire_cap*wire_scale}
.ends charge_pump_nstack

* twenty-four-high p stack from the rail s to d, gate g, wire loads to gnd
.subckt charge_pump_pstack d g s gnd nfin=1
Np1 d g m1 s pmos_lvt nfin={nfin} $ one gate length each, so the stack is the long channel
Np2 m1 g m2 s pmos_lvt nfin={nfin}
Np3 m2 g m3 s pmos_lvt nfin={nfin}
Np4 m3 g m4 s pmos_lvt nfin={nfin}
Np5 m4 g m5 s pmos_lvt nfin={nfin}
Np6 m5 g m6 s pmos_lvt nfin={nfin}
Np7 m6 g m7 s pmos_lvt nfin={nfin}
Np8 m7 g m8 s pmos_lvt nfin={nfin}
Np9 m8 g m9 s pmos_lvt nfin={nfin}
Np10 m9 g m10 s pmos_lvt nfin={nfin}
Np11 m10 g m11 s pmos_lvt nfin={nfin}
Np12 m11 g m12 s pmos_lvt nfin={nfin}
Np13 m12 g m13 s pmos_lvt nfin={nfin}
Np14 m13 g m14 s pmos_lvt nfin={nfin}
Np15 m14 g m15 s pmos_lvt nfin={nfin}
Np16 m15 g m16 s pmos_lvt nfin={nfin}
Np17 m16 g m17 s pmos_lvt nfin={nfin}
Np18 m17 g m18 s pmos_lvt nfin={nfin}
Np19 m18 g m19 s pmos_lvt nfin={nfin}
Np20 m19 g m20 s pmos_lvt nfin={nfin}
Np21 m20 g m21 s pmos_lvt nfin={nfin}
Np22 m21 g m22 s pmos_lvt nfin={nfin}
Np23 m22 g m23 s pmos_lvt nfin={nfin}
Np24 m23 g s s pmos_lvt nfin={nfin}
Cm1 m1 gnd {wire_cap*wire_scale}
Cm2 m2 gnd {wire_cap*wire_scale}
Cm3 m3 gnd {wire_cap*wire_scale}
Cm4 m4 gnd {wire_cap*wire_scale}
Cm5 m5 gnd {wire_cap*wire_scale}
Cm6 m6 gnd {wire_cap*wire_scale}
Cm7 m7 gnd {wire_cap*wire_scale}
Cm8 m8 gnd {wire_cap*wire_scale}
Cm9 m9 gnd {wire_cap*wire_scale}
Cm10 m10 gnd {wire_cap*wire_scale}
Cm11 m11 gnd {wire_cap*wire_scale}
Cm12 m12 gnd {wire_cap*wire_scale}
Cm13 m13 gnd {wire_cap*wire_scale}
Cm14 m14 gnd {wire_cap*wire_scale}
Cm15 m15 gnd {wire_cap*wire_scale}
Cm16 m16 gnd {wire_cap*wire_scale}
Cm17 m17 gnd {wire_cap*wire_scale}
Cm18 m18 gnd {wire_cap*wire_scale}
Cm19 m19 gnd {wire_cap*wire_scale}
Cm20 m20 gnd {wire_cap*wire_scale}
Cm21 m21 gnd {wire_cap*wire_scale}
Cm22 m22 gnd {wire_cap*wire_scale}
Cm23 m23 gnd {wire_cap*wire_scale}
.ends charge_pump_pstack

* thirty-six-high n stack for the sink
.subckt charge_pump_nlong d g s nfin=1
Nn1 d g m1 s nmos_lvt nfin={nfin} $ one gate length each, so the stack is the long channel
Nn2 m1 g m2 s nmos_lvt nfin={nfin}
Nn3 m2 g m3 s nmos_lvt nfin={nfin}
Nn4 m3 g m4 s nmos_lvt nfin={nfin}
Nn5 m4 g m5 s nmos_lvt nfin={nfin}
Nn6 m5 g m6 s nmos_lvt nfin={nfin}
Nn7 m6 g m7 s nmos_lvt nfin={nfin}
Nn8 m7 g m8 s nmos_lvt nfin={nfin}
Nn9 m8 g m9 s nmos_lvt nfin={nfin}
Nn10 m9 g m10 s nmos_lvt nfin={nfin}
Nn11 m10 g m11 s nmos_lvt nfin={nfin}
Nn12 m11 g m12 s nmos_lvt nfin={nfin}
Nn13 m12 g m13 s nmos_lvt nfin={nfin}
Nn14 m13 g m14 s nmos_lvt nfin={nfin}
Nn15 m14 g m15 s nmos_lvt nfin={nfin}
Nn16 m15 g m16 s nmos_lvt nfin={nfin}
Nn17 m16 g m17 s nmos_lvt nfin={nfin}
Nn18 m17 g m18 s nmos_lvt nfin={nfin}
Nn19 m18 g m19 s nmos_lvt nfin={nfin}
Nn20 m19 g m20 s nmos_lvt nfin={nfin}
Nn21 m20 g m21 s nmos_lvt nfin={nfin}
Nn22 m21 g m22 s nmos_lvt nfin={nfin}
Nn23 m22 g m23 s nmos_lvt nfin={nfin}
Nn24 m23 g m24 s nmos_lvt nfin={nfin}
Nn25 m24 g m25 s nmos_lvt nfin={nfin}
Nn26 m25 g m26 s nmos_lvt nfin={nfin}
Nn27 m26 g m27 s nmos_lvt nfin={nfin}
Nn28 m27 g m28 s nmos_lvt nfin={nfin}
Nn29 m28 g m29 s nmos_lvt nfin={nfin}
Nn30 m29 g m30 s nmos_lvt nfin={nfin}
Nn31 m30 g m31 s nmos_lvt nfin={nfin}
Nn32 m31 g m32 s nmos_lvt nfin={nfin}
Nn33 m32 g m33 s nmos_lvt nfin={nfin}
Nn34 m33 g m34 s nmos_lvt nfin={nfin}
Nn35 m34 g m35 s nmos_lvt nfin={nfin}
Nn36 m35 g s s nmos_lvt nfin={nfin}
Cm1 m1 s {wire_cap*wire_scale}
Cm2 m2 s {wire_cap*wire_scale}
Cm3 m3 s {wire_cap*wire_scale}
Cm4 m4 s {wire_cap*wire_scale}
Cm5 m5 s {wire_cap*wire_scale}
Cm6 m6 s {wire_cap*wire_scale}
Cm7 m7 s {wire_cap*wire_scale}
Cm8 m8 s {wire_cap*wire_scale}
Cm9 m9 s {wire_cap*wire_scale}
Cm10 m10 s {wire_cap*wire_scale}
Cm11 m11 s {wire_cap*wire_scale}
Cm12 m12 s {wire_cap*wire_scale}
Cm13 m13 s {wire_cap*wire_scale}
Cm14 m14 s {wire_cap*wire_scale}
Cm15 m15 s {wire_cap*wire_scale}
Cm16 m16 s {wire_cap*wire_scale}
Cm17 m17 s {wire_cap*wire_scale}
Cm18 m18 s {wire_cap*wire_scale}
Cm19 m19 s {wire_cap*wire_scale}
Cm20 m20 s {wire_cap*wire_scale}
Cm21 m21 s {wire_cap*wire_scale}
Cm22 m22 s {wire_cap*wire_scale}
Cm23 m23 s {wire_cap*wire_scale}
Cm24 m24 s {wire_cap*wire_scale}
Cm25 m25 s {wire_cap*wire_scale}
Cm26 m26 s {wire_cap*wire_scale}
Cm27 m27 s {wire_cap*wire_scale}
Cm28 m28 s {wire_cap*wire_scale}
Cm29 m29 s {wire_cap*wire_scale}
Cm30 m30 s {wire_cap*wire_scale}
Cm31 m31 s {wire_cap*wire_scale}
Cm32 m32 s {wire_cap*wire_scale}
Cm33 m33 s {wire_cap*wire_scale}
Cm34 m34 s {wire_cap*wire_scale}
Cm35 m35 s {wire_cap*wire_scale}
.ends charge_pump_nlong

* thirty-six-high p stack for the source, wire loads to gnd
.subckt charge_pump_plong d g s gnd nfin=1
Np1 d g m1 s pmos_lvt nfin={nfin} $ one gate length each, so the stack is the long channel
Np2 m1 g m2 s pmos_lvt nfin={nfin}
Np3 m2 g m3 s pmos_lvt nfin={nfin}
Np4 m3 g m4 s pmos_lvt nfin={nfin}
Np5 m4 g m5 s pmos_lvt nfin={nfin}
Np6 m5 g m6 s pmos_lvt nfin={nfin}
Np7 m6 g m7 s pmos_lvt nfin={nfin}
Np8 m7 g m8 s pmos_lvt nfin={nfin}
Np9 m8 g m9 s pmos_lvt nfin={nfin}
Np10 m9 g m10 s pmos_lvt nfin={nfin}
Np11 m10 g m11 s pmos_lvt nfin={nfin}
Np12 m11 g m12 s pmos_lvt nfin={nfin}
Np13 m12 g m13 s pmos_lvt nfin={nfin}
Np14 m13 g m14 s pmos_lvt nfin={nfin}
Np15 m14 g m15 s pmos_lvt nfin={nfin}
Np16 m15 g m16 s pmos_lvt nfin={nfin}
Np17 m16 g m17 s pmos_lvt nfin={nfin}
Np18 m17 g m18 s pmos_lvt nfin={nfin}
Np19 m18 g m19 s pmos_lvt nfin={nfin}
Np20 m19 g m20 s pmos_lvt nfin={nfin}
Np21 m20 g m21 s pmos_lvt nfin={nfin}
Np22 m21 g m22 s pmos_lvt nfin={nfin}
Np23 m22 g m23 s pmos_lvt nfin={nfin}
Np24 m23 g m24 s pmos_lvt nfin={nfin}
Np25 m24 g m25 s pmos_lvt nfin={nfin}
Np26 m25 g m26 s pmos_lvt nfin={nfin}
Np27 m26 g m27 s pmos_lvt nfin={nfin}
Np28 m27 g m28 s pmos_lvt nfin={nfin}
Np29 m28 g m29 s pmos_lvt nfin={nfin}
Np30 m29 g m30 s pmos_lvt nfin={nfin}
Np31 m30 g m31 s pmos_lvt nfin={nfin}
Np32 m31 g m32 s pmos_lvt nfin={nfin}
Np33 m32 g m33 s pmos_lvt nfin={nfin}
Np34 m33 g m34 s pmos_lvt nfin={nfin}
Np35 m34 g m35 s pmos_lvt nfin={nfin}
Np36 m35 g s s pmos_lvt nfin={nfin}
Cm1 m1 gnd {wire_cap*wire_scale}
Cm2 m2 gnd {wire_cap*wire_scale}
Cm3 m3 gnd {wire_cap*wire_scale}
Cm4 m4 gnd {wire_cap*wire_scale}
Cm5 m5 gnd {wire_cap*wire_scale}
Cm6 m6 gnd {wire_cap*wire_scale}
Cm7 m7 gnd {wire_cap*wire_scale}
Cm8 m8 gnd {wire_cap*wire_scale}
Cm9 m9 gnd {wire_cap*wire_scale}
Cm10 m10 gnd {wire_cap*wire_scale}
Cm11 m11 gnd {wire_cap*wire_scale}
Cm12 m12 gnd {wire_cap*wire_scale}
Cm13 m13 gnd {wire_cap*wire_scale}
Cm14 m14 gnd {wire_cap*wire_scale}
Cm15 m15 gnd {wire_cap*wire_scale}
Cm16 m16 gnd {wire_cap*wire_scale}
Cm17 m17 gnd {wire_cap*wire_scale}
Cm18 m18 gnd {wire_cap*wire_scale}
Cm19 m19 gnd {wire_cap*wire_scale}
Cm20 m20 gnd {wire_cap*wire_scale}
Cm21 m21 gnd {wire_cap*wire_scale}
Cm22 m22 gnd {wire_cap*wire_scale}
Cm23 m23 gnd {wire_cap*wire_scale}
Cm24 m24 gnd {wire_cap*wire_scale}
Cm25 m25 gnd {wire_cap*wire_scale}
Cm26 m26 gnd {wire_cap*wire_scale}
Cm27 m27 gnd {wire_cap*wire_scale}
Cm28 m28 gnd {wire_cap*wire_scale}
Cm29 m29 gnd {wire_cap*wire_scale}
Cm30 m30 gnd {wire_cap*wire_scale}
Cm31 m31 gnd {wire_cap*wire_scale}
Cm32 m32 gnd {wire_cap*wire_scale}
Cm33 m33 gnd {wire_cap*wire_scale}
Cm34 m34 gnd {wire_cap*wire_scale}
Cm35 m35 gnd {wire_cap*wire_scale}
.ends charge_pump_plong
