* Reference current mirror and clamp ladder
.subckt bias iref vref ibias vlo vmid vhi vdd vss

* iref diode
Xdiode iref iref vss bias_nstack nfin=640 $ 10 uA at 1 uA a fin of unit length, 40960 fin gates for its share of the Icp spread
Rroute iref ibias {1k*res_scale} $ route to the pump's gates, no DC current

* ladder across vref, 200 kOhm in all, only gates hang on the taps
Rtop vref vhi {10k*res_scale} $ taps at 0.95, 0.75 and 0.55 of vref
Rhi vhi vmid {40k*res_scale}
Rmid vmid vlo {40k*res_scale}
Rlo vlo vss {110k*res_scale}

Ciref iref vss {wire_cap*wire_scale}
Cibias ibias vss {wire_cap*wire_scale}
Cvlo vlo vss {wire_cap*wire_scale}
Cvmid vmid vss {wire_cap*wire_scale}
Cvhi vhi vss {wire_cap*wire_scale}
.ends bias


* sixty-four-high n stack from d to the rail s, gate g
.subckt bias_nstack d g s nfin=1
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
Nn36 m35 g m36 s nmos_lvt nfin={nfin}
Nn37 m36 g m37 s nmos_lvt nfin={nfin}
Nn38 m37 g m38 s nmos_lvt nfin={nfin}
Nn39 m38 g m39 s nmos_lvt nfin={nfin}
Nn40 m39 g m40 s nmos_lvt nfin={nfin}
Nn41 m40 g m41 s nmos_lvt nfin={nfin}
Nn42 m41 g m42 s nmos_lvt nfin={nfin}
Nn43 m42 g m43 s nmos_lvt nfin={nfin}
Nn44 m43 g m44 s nmos_lvt nfin={nfin}
Nn45 m44 g m45 s nmos_lvt nfin={nfin}
Nn46 m45 g m46 s nmos_lvt nfin={nfin}
Nn47 m46 g m47 s nmos_lvt nfin={nfin}
Nn48 m47 g m48 s nmos_lvt nfin={nfin}
Nn49 m48 g m49 s nmos_lvt nfin={nfin}
Nn50 m49 g m50 s nmos_lvt nfin={nfin}
Nn51 m50 g m51 s nmos_lvt nfin={nfin}
Nn52 m51 g m52 s nmos_lvt nfin={nfin}
Nn53 m52 g m53 s nmos_lvt nfin={nfin}
Nn54 m53 g m54 s nmos_lvt nfin={nfin}
Nn55 m54 g m55 s nmos_lvt nfin={nfin}
Nn56 m55 g m56 s nmos_lvt nfin={nfin}
Nn57 m56 g m57 s nmos_lvt nfin={nfin}
Nn58 m57 g m58 s nmos_lvt nfin={nfin}
Nn59 m58 g m59 s nmos_lvt nfin={nfin}
Nn60 m59 g m60 s nmos_lvt nfin={nfin}
Nn61 m60 g m61 s nmos_lvt nfin={nfin}
Nn62 m61 g m62 s nmos_lvt nfin={nfin}
Nn63 m62 g m63 s nmos_lvt nfin={nfin}
Nn64 m63 g s s nmos_lvt nfin={nfin}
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
Cm36 m36 s {wire_cap*wire_scale}
Cm37 m37 s {wire_cap*wire_scale}
Cm38 m38 s {wire_cap*wire_scale}
Cm39 m39 s {wire_cap*wire_scale}
Cm40 m40 s {wire_cap*wire_scale}
Cm41 m41 s {wire_cap*wire_scale}
Cm42 m42 s {wire_cap*wire_scale}
Cm43 m43 s {wire_cap*wire_scale}
Cm44 m44 s {wire_cap*wire_scale}
Cm45 m45 s {wire_cap*wire_scale}
Cm46 m46 s {wire_cap*wire_scale}
Cm47 m47 s {wire_cap*wire_scale}
Cm48 m48 s {wire_cap*wire_scale}
Cm49 m49 s {wire_cap*wire_scale}
Cm50 m50 s {wire_cap*wire_scale}
Cm51 m51 s {wire_cap*wire_scale}
Cm52 m52 s {wire_cap*wire_scale}
Cm53 m53 s {wire_cap*wire_scale}
Cm54 m54 s {wire_cap*wire_scale}
Cm55 m55 s {wire_cap*wire_scale}
Cm56 m56 s {wire_cap*wire_scale}
Cm57 m57 s {wire_cap*wire_scale}
Cm58 m58 s {wire_cap*wire_scale}
Cm59 m59 s {wire_cap*wire_scale}
Cm60 m60 s {wire_cap*wire_scale}
Cm61 m61 s {wire_cap*wire_scale}
Cm62 m62 s {wire_cap*wire_scale}
Cm63 m63 s {wire_cap*wire_scale}
.ends bias_nstack
