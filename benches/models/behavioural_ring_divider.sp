* Behavioural ring and feedback divider of the loop bench's settling run
* k1 and v0 come from the whole IP's free run in the transistor run, k2 and ctune from the ring bench
.subckt behavioural_ring_divider vtune fb vdd vss fref=250e6 n=16 f0=4e9 k1=-6e9 k2=0 v0=0.3 ctune=1e-14 phase0=0 sharpness=40

* header gate on vtune
Ctune vtune vss {ctune}

* fb phase less fref*time, in cycles: the integral of the ring's offset from n*fref, so the node stays small
Bdeviation vss deviation I = (f0 + k1*(v(vtune)-v0) + k2*(v(vtune)-v0)*(v(vtune)-v0) - n*fref) / n
Cdeviation deviation vss 1

* fb rises where the phase passes a whole cycle. A behavioural source sets no breakpoint, so the edge is
* given about 35 ps (10 to 90%) for the step to resolve, and the bench's clock driver sharpens it.
Bfb fb vss V = v(vdd)*0.5*(1 + tanh(sharpness*sin(2*pi*(fref*time + v(deviation) + phase0))))
.ends
