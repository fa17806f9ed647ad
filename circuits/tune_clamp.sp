* Clamp switches from vcp to the ladder taps
.subckt tune_clamp clamp0 clamp1 vlo vmid vhi vcp vdd vss

* code decode: 01 vlo, 10 vmid, 11 vhi, 00 free
Xinv0 clamp0 c0b vdd vss tune_clamp_inv
Xinv1 clamp1 c1b vdd vss tune_clamp_inv
Xdec_lo clamp1 c0b sel_lo vdd vss tune_clamp_nor
Xdec_mid c1b clamp0 sel_mid vdd vss tune_clamp_nor
Xdec_hi c1b c0b sel_hi vdd vss tune_clamp_nor
Xinv_lo sel_lo selb_lo vdd vss tune_clamp_inv
Xinv_mid sel_mid selb_mid vdd vss tune_clamp_inv
Xinv_hi sel_hi selb_hi vdd vss tune_clamp_inv

* pass gates, the n device carries the low taps
Nlo_n vcp sel_lo vlo vss nmos_lvt nfin=4 $ four fins, so the switch adds little to the 47 kOhm of the tap
Nlo_p vcp selb_lo vlo vdd pmos_lvt nfin=4 $ same as the n device
Nmid_n vcp sel_mid vmid vss nmos_lvt nfin=4 $ same
Nmid_p vcp selb_mid vmid vdd pmos_lvt nfin=4 $ same
Nhi_n vcp sel_hi vhi vss nmos_lvt nfin=4 $ same
Nhi_p vcp selb_hi vhi vdd pmos_lvt nfin=4 $ same

Cc0b c0b vss {wire_cap*wire_scale}
Cc1b c1b vss {wire_cap*wire_scale}
Csel_lo sel_lo vss {wire_cap*wire_scale}
Csel_mid sel_mid vss {wire_cap*wire_scale}
Csel_hi sel_hi vss {wire_cap*wire_scale}
Cselb_lo selb_lo vss {wire_cap*wire_scale}
Cselb_mid selb_mid vss {wire_cap*wire_scale}
Cselb_hi selb_hi vss {wire_cap*wire_scale}
.ends tune_clamp

.subckt tune_clamp_inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 $ kit-style inverter, static code
Nn y a vss vss nmos_lvt nfin=2 $ same
.ends tune_clamp_inv

.subckt tune_clamp_nor a b y vdd vss
Np1 s a vdd vdd pmos_lvt nfin=2 $ kit-style nor, static code
Np2 y b s vdd pmos_lvt nfin=2 $ same
Nn1 y a vss vss nmos_lvt nfin=2 $ same
Nn2 y b vss vss nmos_lvt nfin=2 $ same
Cs s vss {wire_cap*wire_scale}
.ends tune_clamp_nor
