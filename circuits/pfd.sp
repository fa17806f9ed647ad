* Tri-state phase-frequency detector with a delayed reset
.subckt pfd ref fb en up upb dn dnb vdd vss

* edge cells, b is the active-low state
Xref ref rst bu qu vdd vss pfd_cell
Xfb fb rst bd qd vdd vss pfd_cell

* reset when both are set, or while en is low
Nand_p1 both qu vdd vdd pmos_lvt nfin=2 $ kit-style two-input nand
Nand_p2 both qd vdd vdd pmos_lvt nfin=2
Nand_n1 both qu sboth vss nmos_lvt nfin=2
Nand_n2 sboth qd vss vss nmos_lvt nfin=2
Xdelay both bothd vdd vss pfd_delay $ holds both currents on until the steering pairs have settled
Nrst_p1 rst bothd vdd vdd pmos_lvt nfin=2 $ nand of the delayed both and en
Nrst_p2 rst en vdd vdd pmos_lvt nfin=2
Nrst_n1 rst bothd srst vss nmos_lvt nfin=2
Nrst_n2 srst en vss vss nmos_lvt nfin=2

* complementary outputs, the pass gate matches the inverter delay
Xup_drive qu up upb vdd vss pfd_driver
Xdn_drive qd dn dnb vdd vss pfd_driver

Cbu bu vss {wire_cap*wire_scale}
Cbd bd vss {wire_cap*wire_scale}
Cqu qu vss {wire_cap*wire_scale}
Cqd qd vss {wire_cap*wire_scale}
Crst rst vss {wire_cap*wire_scale}
Cboth both vss {wire_cap*wire_scale}
Cbothd bothd vss {wire_cap*wire_scale}
Csboth sboth vss {wire_cap*wire_scale}
Csrst srst vss {wire_cap*wire_scale}
Cup up vss {wire_cap*wire_scale}
Cupb upb vss {wire_cap*wire_scale}
Cdn dn vss {wire_cap*wire_scale}
Cdnb dnb vss {wire_cap*wire_scale}
.ends pfd

* dynamic set cell: b falls on the rising edge of ck after a has been armed, rst clears it
.subckt pfd_cell ck rst b q vdd vss

* arm while ck is low and rst is low, clear on rst
Narm_p1 sarm rst vdd vdd pmos_lvt nfin=2 $ series pull-up, charges a within the low half cycle
Narm_p2 a ck sarm vdd pmos_lvt nfin=2
Nclr a rst vss vss nmos_lvt nfin=2 $ clears a fast, part of the reset delay

* state, set by ck and a, cleared when a falls
Nset_p b a vdd vdd pmos_lvt nfin=3 $ restores b quickly to end the pulse
Nset_n1 b ck sset vss nmos_lvt nfin=3 $ two in series, fast set after the edge
Nset_n2 sset a vss vss nmos_lvt nfin=3
Nkeep b q vdd vdd pmos_rvt nfin=1 $ weak keeper holds b high over the idle cycle

* buffered state
Nq_p q b vdd vdd pmos_lvt nfin=2 $ drives the reset nand, keeper and output driver
Nq_n q b vss vss nmos_lvt nfin=2

Ca a vss {wire_cap*wire_scale}
Csarm sarm vss {wire_cap*wire_scale}
Csset sset vss {wire_cap*wire_scale}
.ends pfd_cell

* out follows q through two inverters, outb through a pass gate and one inverter
* With equal output stages the steering pairs overlapped at the end of each pulse, and the pump moved
* 0.48 fC into vcp a cycle at coincident edges (12 ps of Icp at ff with doubled wire loads).
.subckt pfd_driver q out outb vdd vss
Ni1_p m q vdd vdd pmos_lvt nfin=2 $ first stage of the true path
Ni1_n m q vss vss nmos_lvt nfin=2
Ni2_p out m vdd vdd pmos_lvt nfin=2 $ both output stages fall fast and rise slowly, so each steering pair breaks before it makes
Ni2_n out m vss vss nmos_lvt nfin=10
Ntg_n p vdd q vss nmos_lvt nfin=2 $ always-on pass gate, delay of one inverter
Ntg_p p vss q vdd pmos_lvt nfin=2
Ni3_p outb p vdd vdd pmos_lvt nfin=2
Ni3_n outb p vss vss nmos_lvt nfin=10
Cm m vss {wire_cap*wire_scale}
Cp p vss {wire_cap*wire_scale}
.ends pfd_driver

* reset delay: four inverters, each loaded by a gate
* The reset used to end 18 to 41 ps after the later edge, while the steering pairs were still switching, so
* the charge a cycle rose with the phase error at 1.5 to 1.7 times Icp within 2 ps of lock. The chain makes
* the pulse 45 (ff) to 74 ps (ss). Plain inverters, because two-high stacks left nodes between two off
* devices that stopped the operating point at ff and -40 C.
.subckt pfd_delay in out vdd vss
Xs1 in d1 vdd vss pfd_delay_stage
Xs2 d1 d2 vdd vss pfd_delay_stage
Xs3 d2 d3 vdd vss pfd_delay_stage
Xs4 d3 out vdd vss pfd_delay_stage
Cd1 d1 vss {wire_cap*wire_scale}
Cd2 d2 vss {wire_cap*wire_scale}
Cd3 d3 vss {wire_cap*wire_scale}
.ends pfd_delay

.subckt pfd_delay_stage in out vdd vss
Np out in vdd vdd pmos_lvt nfin=1 $ smallest inverter, slow into its load
Nn out in vss vss nmos_lvt nfin=1
Nload vss out vss vss nmos_lvt nfin=4 $ gate as load capacitor, about 12 ps a stage at ss
.ends pfd_delay_stage
