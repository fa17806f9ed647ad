* Behavioural ring and feedback divider for the loop's settling run
* The ring's tuning curve in the chosen band is a parabola about v0, fitted to the transistor ring bench.
* Phase is kept in fb cycles on a 1 F capacitor so that its node voltage stays small.
.subckt behavioural_ring_divider vtune fb vdd vss f0=4e9 k1=-3e9 k2=0 v0=0.25 n=16 ctune=1e-15 sharpness=40
Ctune vtune vss {ctune}
Bphase vss phase I = (f0 + k1*(v(vtune)-v0) + k2*(v(vtune)-v0)*(v(vtune)-v0)) / n
Cphase phase vss 1
Bfb fb vss V = v(vdd)*0.5*(1 + tanh(sharpness*sin(2*pi*v(phase))))
.ends
