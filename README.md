# Jonspan

Jonspan is an integer-N receive clock PLL for a four-lane serial receiver on the ASAP7 predictive FinFET kit.
It multiplies a 250 MHz reference by N = 10 to 16 and delivers eight phases from 2.5 to 4.0 GHz to every lane,
from 0.7 V (0.665 to 0.735 V) over -40 to 125 °C. It is a pre-layout design: every analog block is a
hand-written transistor netlist in `circuits/`, the calibration logic is synthesisable SystemVerilog in
`rtl/`, and the phase-domain model and the benches are Python.

```
 ref ─► PFD ─up/dn─► charge pump ─vcp─► loop filter ──vtune──► ring VCO ─ph0..ph7─► lane buffers ─► 4 lanes x 8 phases
         ▲           (trim[3:0])    ▲   (R2 C1 C2 R3 C3)       (band[3:0])                │ out4 of ph0
         │                          │                                                      ├─► prescaler 2/3 ─► counter (N) ─┐
         │                  tune clamp (vlo, vmid, vhi)                                    └─► div8 ─► logic's counter       │
         └────────────────────────────────────────── fb ─────────────────────────────────────────────────────────────────────┘
 bias: iref (10 uA) into a diode whose gate drives the pump; resistor ladder across vref (0.40 V) ─► buffered clamp taps
 logic (pll_ctrl, reference domain): sequencer, band search, trim, lock monitor, spacing read, registers ─► band, trim, clamp, en, N, mon_*
 spacing monitor: 32 lane outputs ─► taps (lane, pair) ─► pulse gate ph k to ph k+1 ─► filter ─► comparator ◄─ ladder (code)
```

The ring is four pseudo-differential stages with cross-coupled inverters on about 1.3 mW, tuned coarsely by
a 4-bit switched-capacitor band and finely by a stacked PMOS header whose gate is vtune, so KVCO is negative
and the pump's up output sinks current. Each lane buffer decides between a phase and its complement, so it
switches at mid-swing whatever the ring's lowered supply. The pump steers each current between vcp and a
dummy node held at vcp by a unity-gain buffer. The bias block is a plain mirror: iref flows into a long
diode stack that sits at one voltage whatever the trim code, and its gate drives the pump's coarse mirror.
A 4-bit geometric trim scales both pump currents in steps of 7.5%, from 32 µA at code 0 through 40 µA at the
reset code 3 to 95 µA at code 15. The two high bits add units to the coarse mirror and the two low bits take
units out of the pump's p diode, so the two factors multiply. Every mirror is a single long stack, and the
up sink is three mirror stages from iref and the dn source two. The PFD's reset passes four gate-loaded
inverters, so that its pulse (45 ps at ff to 74 ps at ss) outlasts the steering pairs' switching and the
charge that the pump moves in one reference cycle follows the phase error near lock at close to Icp. The
filter is Banerjee's third-order network, sized once at tt by `python3 -m jonspan.sizing --measure --write`.

## Ports of jonspan_core

| Port | Direction | Function |
|---|---|---|
| ref | input | 250 MHz reference clock, full swing |
| iref | input | 10 µA reference current from the receiver, into the bias diode |
| vref | input | 0.40 V reference voltage from the receiver, across the clamp ladder |
| en | input | PFD enable (pfd_en_o of the logic); low holds the detector in reset |
| band0 to band3 | input | ring band code, band 0 the fastest |
| trim0 to trim3 | input | pump current trim code, reset value 3 (40 µA) |
| n0 to n4 | input | feedback divider ratio N, 10 to 16 |
| clamp0, clamp1 | input | tuning clamp: 00 free, 01 vlo, 10 vmid, 11 vhi |
| lane0_ph0 to lane3_ph7 | output | eight phases to each of the four lanes, 3 fF each |
| fb | output | feedback divider output, to the PFD |
| div8 | output | ring divided by 8, to the logic's frequency counter |
| mon_lane0, mon_lane1, mon_sel0 to mon_sel2 | input | phase-spacing monitor: lane and pair k read (ph k's rising edge to ph k+1's) |
| mon_code0 to mon_code6 | input | phase-spacing monitor: threshold code, vdd·(136 + code)/1600 |
| mon_zero, mon_en, mon_sample | input | phase-spacing monitor: auto-zero, enable (low: static, leakage only), comparator clock |
| mon_out | output | phase-spacing monitor: high while the pair's mean lies above the threshold |
| vdd, vss | supply | 0.7 V supply and ground |

Lane buffer k takes ph(k) and its complement ph(k+4 mod 8). The codes are static inputs driven by pll_ctrl
(rtl/pll_ctrl.sv), whose register block holds N, manual overrides, the calibration status and the
phase-spacing monitor's request, threshold and results.

## Calibration

After reset the logic holds the detector in reset, clamps vtune at vmid and sets band 8 and trim 3. Reset
is asserted asynchronously and released through two flops on the reference, so a register write in the two
cycles after rst_ni rises is ignored. The logic finds the band by a binary search on 128-cycle counts of div8
(both edges, so 32N at lock), steps the band once more when the final vmid count shows that the fine range
cannot reach the target, and then brackets the target with one 256-cycle count at vlo and one at vhi, each
doubled (128N between them, with 1% of margin). If no band brackets the target, cal_fail is set. The
difference of the two doubled counts gives the ring's gain, corrected for the curvature of the tuning curve
by a fixed function of where the target lies between the counts and of the measured fine range
(jonspan/curvature_fit.py). `make curves` fits it first at the lock points that calibration reaches on the
ring bench's curves at every corner and both wire scales and on rings stretched from a 13% fine range, then
over every band (design notes, Loop gain trim at the lock points). The logic then picks the trim code
whose drawn pump current brings Icp·KVCO/N nearest the value the filter was sized for. It does this
arithmetic serially, one shift and add a reference cycle, in 118 cycles. It then releases the clamp, enables
the detector, and sets locked when a 128-cycle count lies within 1% of 32N. A sliding 128-cycle count,
renewed every 32 cycles, flags loss of lock beyond 2%, and lol is also raised when no lock has come 1024
cycles after Close. Band, trim, clamp and the detector enable leave the logic from flops placed after the
register override. Any write to N starts the sequence again from reset. jonspan/calibration.py does the
same arithmetic in Python, and the logic bench checks that the two agree bit for bit.
`python3 -m benches.netlist` synthesises pll_ctrl with Yosys and prints its generic cell count, which the
plan holds within 4000 (3962 with the monitor's read, standalone at 62a6ebc).

## Phase-spacing monitor

A write of a lane to the monitor's register asks pll_ctrl for a read of that lane's eight spacings. Once
calibration has closed the loop, it raises mon_en and, for each pair, waits for the filter, zeroes the
comparator and searches the 7-bit code, taking each wait from the monitor bench's slowest corner with half
again to spare. The mean of the lane's eight codes stands for an eighth of the period, so each pair's error
is its code less that mean. The errors are kept in T/6400 (0.039 ps at 4.0 GHz) rather than picoseconds,
which would need a division by N in every read, and a lane is flagged when one lies beyond the threshold
register (51 after reset, 1.99 ps at N = 16). jonspan/monitor_logic.py does the same arithmetic, and the
logic bench reads four lanes around the event model's spacings with a planted error of +3 and -3 ps. The
datasheet gives the registers and the read's timing.

## Results

The tables below come from the `signoff run signoff/jonspan.toml` of the clean-clone CI at 045dfba, which ended
SIGNOFF PASS with 68 of 68 rows (the specification's 51 and the project's own 17) and 4 of 4 planted faults
caught. Later commits change only documents and signoff/pending. That run's cost and the runs before it are recorded in the design notes (Runs and their cost).

Every row ran at tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R and C +20%) and ff (0.735 V, -40 °C, R and C
-20%), with the estimated wire loads (wire scale 1) and again with every wire load doubled (wire scale 2),
which stands in for a layout on this kit. "Transistors" means the schematic netlists in ngspice, and "model"
means the Python phase-domain model fed by block simulations at the same corner. The datasheet gives the
least, typical and greatest value of each figure.

The margin is the distance from the worse of the two worst values to the limit, in percent of the limit
(of the half width for a window). A pass or fail row and a count held to zero have none. The rows with the
least margin are the derate applied in the flow's timing (exactly the 5% asked for, 0%), the project's own
row on the detector and pump's gain about lock (3.6%, 1.048 times Icp at ff with doubled wire loads) and
the largest loop bandwidth (18%, model bench at ss). The phase margin keeps 28% and the loop gain after
trim 37%.

<!-- margins -->
<!-- Generated by `python3 -m jonspan.datasheet` from the sign-off run (signoff run signoff/jonspan.toml) of the clean-clone CI at 045dfba; do not edit by hand. -->

| Row | Limit | Worst, wire scale 1 | Worst, wire scale 2 | Margin | Run, source |
|---|---|---|---|---|---|
| Lowest frequency reached by the bands | at most 2.5 GHz | 2.118 GHz (ff) | 2.117 GHz (ff) | 15% | ring bench, transistors |
| Highest frequency reached by the bands | at least 4 GHz | 4.904 GHz (ss) | 4.791 GHz (ss) | 20% | ring bench, transistors |
| Overlap between adjacent bands, smallest | at least 3% | 10.47% (ss) | 10.76% (ss) | 249% | ring bench, transistors |
| Fine tuning range of the header in one band, smallest | at least 13% | 20.77% (ss) | 20.87% (ss) | 60% | ring bench, transistors |
| Reference spur at 250 MHz offset | at most -32 dBc | -65.96 dBc (ff) | -64.8 dBc (ff) | 103% (32.8 dB) | spur bench, transistors |
| Eight-phase spacing error at 4.0 GHz, untrimmed, worst seed | at most 3 ps | 1.627 ps (ss) | 1.812 ps (ss) | 40% | phases bench, transistors |
| Divide-by-8 ratio at 4.2 GHz input | 7.99 to 8.01 | 8 (tt) | 8 (tt) | 100% | divider bench, transistors |
| Feedback divider ratio error for N = 10 to 16 at 4.2 GHz input, largest | at most 0.01 | 0 (tt) | 0 (tt) | 100% | divider bench, transistors |
| Divide-by-8 ratio clocked by the ring at its highest frequency (band 0, lowest vtune) | 7.99 to 8.01 | 8 (tt) | 8 (tt) | 100% | divider bench, transistors |
| Feedback divider ratio error for N = 10 to 16 clocked by the ring at its highest frequency, largest | at most 0.01 | 0 (tt) | 0 (tt) | 100% | divider bench, transistors |
| Loop bandwidth after trim, smallest over bands and N | at least 6.5 MHz | 8.578 MHz (ff) | 8.522 MHz (ff) | 31% | model bench, model |
| Loop bandwidth after trim, largest over bands and N | at most 15 MHz | 12.27 MHz (ss) | 12.01 MHz (ss) | 18% | model bench, model |
| Phase margin after trim with the sampled-detector delay, smallest over bands and N | at least 42 deg | 53.77 deg (ss) | 54.24 deg (ss) | 28% | model bench, model |
| Icp*KVCO/N after trim against its target, largest deviation | at most 10% | 6.27% (ff) | 6.09% (ff) | 37% | model bench, model |
| Integrated random jitter 10 kHz to 100 MHz at 4.0 GHz (estimate from .noise and the ring's ISF) | at most 5 ps | 2.525 ps (ss) | 2.528 ps (ss) | 49% | model bench, estimate from .noise and the ring's ISF |
| Closed loop on transistors reaches and holds lock, typical corner | at least 1 | 1 (tt) | no wire loads | pass or fail | loop bench, settling run and transistor run |
| Closed loop on transistors reaches and holds lock | at least 1 | 1 (tt) | 1 (tt) | pass or fail | loop bench, settling run and transistor run |
| Static phase error in lock, before trim | at most 25 ps | 1.757 ps (ff) | 3.303 ps (ss) | 87% | loop bench, settling run |
| Model against transistors on the response to a phase step | at most 20% | 9.39% (ff) | 12.23% (ss) | 39% | loop bench, settling run against the model |
| Power at 4.0 GHz in lock, buffers and lane loads included | at most 15 mW | 5.942 mW (tt) | 5.97 mW (tt) | 60% | loop bench, transistor run (the whole IP) |
| Self-checking logic bench around the model, failed checks | at most 0 | 0 (tt) | no wire loads | zero limit | logic bench, RTL |
| A reference that no band reaches reports a failed calibration | at least 1 | 1 (tt) | no wire loads | pass or fail | logic bench, RTL |
| Icp*KVCO/N after the logic's trim, largest deviation | at most 10% | 6.08% (tt) | no wire loads | 39% | logic bench, RTL |
| Reference cycles to flag a frequency error beyond 3%, longest | at most 256 | 120 (tt) | no wire loads | 53% | logic bench, RTL |
| Flags raised at frequency errors within 1% | at most 0 | 0 (tt) | no wire loads | zero limit | logic bench, RTL |
| Outputs unknown after reset in Icarus | at most 0 | 0 (tt) | no wire loads | zero limit | logic bench, RTL |
| Detailed routing violations | at most 0 | 0 (tt) | no wire loads | zero limit | flow bench, routed pll_ctrl with extracted wires |
| On-chip variation derate applied in timing | at least 5% | 5% (tt) | no wire loads | 0.0% | flow bench, routed pll_ctrl with extracted wires |
| Setup slack at the slow corner | at least 0 ps | 22.76 ps (tt) | no wire loads | zero limit | flow bench, routed pll_ctrl with extracted wires |
| Hold slack at the slow corner | at least 0 ps | 61.11 ps (tt) | no wire loads | zero limit | flow bench, routed pll_ctrl with extracted wires |
| Setup slack at the fast corner | at least 0 ps | 472.5 ps (tt) | no wire loads | zero limit | flow bench, routed pll_ctrl with extracted wires |
| Hold slack at the fast corner | at least 0 ps | 17.98 ps (tt) | no wire loads | zero limit | flow bench, routed pll_ctrl with extracted wires |
<!-- end margins -->

The project's own rows, beyond the specification, in signoff/jonspan.toml: the detector and pump's gain
about lock (Kpd, the slope of the charge a cycle between ±2 ps about the zero-charge offset) over the
pump's DC current at the 4.0 GHz lock point and the trim that calibration picks there, and the phase-spacing
monitor's read error against the lanes' own spacings, its readings of a planted late lane output, its
comparator's residual after auto-zero, its power with mon_en high and its current with mon_en low (datasheet,
Phase-spacing monitor), and pll_ctrl's read of it in the logic bench: flags on quiet pairs, the planted +3
and -3 ps errors flagged on their pairs with their signs, and the time of a read of four lanes.

<!-- own rows -->
<!-- Generated by `python3 -m jonspan.datasheet` from the sign-off run (signoff run signoff/jonspan.toml) of the clean-clone CI at 045dfba; do not edit by hand. -->

| Row | Limit | Worst, wire scale 1 | Worst, wire scale 2 | Margin | Run, source |
|---|---|---|---|---|---|
| Monitor reading against the lane's own spacing, largest over seeds, lanes and pairs | at most 0.5 ps | 0.3738 ps (ss) | 0.4154 ps (ss) | 17% | phases bench, the monitor's pair paths in the seed decks (transistors) |
| Monitor reading of the spacing before a planted late lane output | at least 2 ps | 2.959 ps (ff) | 3.046 ps (ff) | 48% | phases bench, the monitor's pair paths with a planted load (transistors) |
| Monitor reading of the spacing after a planted late lane output | at most -2 ps | -2.979 ps (ff) | -2.954 ps (ff) | 48% | phases bench, the monitor's pair paths with a planted load (transistors) |
| Phase-spacing monitor's residual after auto-zero, worst seed, in spacing at 4.0 GHz | at most 1 ps | 0.3359 ps (ss) | 0.3359 ps (ss) | 66% | monitor bench, transistors |
| Phase-spacing monitor's power at 4.0 GHz with mon_en high | at most 300 uW | 240.5 uW (ff) | 245.3 uW (ff) | 18% | monitor bench, transistors |
| Phase-spacing monitor's static current with mon_en low, leakage only | at most 2000 nA | 1078 nA (ss) | 1192 nA (ss) | 40% | monitor bench, transistors |
| Detector and pump gain about lock over Icp, at the 4.0 GHz lock point | 0.95 to 1.05 | 1.046 (ff) | 1.048 (ff) | 3.6% | model bench, detector and pump runs on transistors |
| Phase-spacing monitor's flags on pairs within 1 ps, RTL | at most 0 | 0 (tt) | no wire loads | zero limit | logic bench, RTL |
| Planted +3 ps and -3 ps errors flagged on their pairs with their signs, fewest in a read, RTL | at least 2 | 2 (tt) | no wire loads | 0.0% | logic bench, RTL |
| Phase-spacing monitor's read of four lanes, longest, RTL | at most 50 us | 21.98 us (tt) | no wire loads | 56% | logic bench, RTL |
<!-- end own rows -->

Design figures that no row of the specification holds, from the sign-off of the clean-clone CI at 9cf12c0,
before the phase-spacing monitor's taps loaded the lane outputs (the spacing rows above are with them):

| Figure (design aim) | tt | ss | ff | Run, source |
|---|---|---|---|---|
| Local KVCO ratio over the window (1.25) | 1.10 | 1.09 | 1.15 | ring bench, transistors |
| Ring duty cycle (50 ± 5%) | 49.1 to 50.1% | 48.8 to 50.5% | 49.3 to 49.9% | ring bench, transistors |
| Supply pushing at the 4.0 GHz lock point | 11.0 GHz/V | 9.6 GHz/V | 10.9 GHz/V | ring bench, transistors |
| Ring power at 4.0 GHz (1 to 3 mW) | 1.25 mW | 0.80 mW | 2.10 mW | ring bench, transistors |
| Sigma of one phase spacing over all 32 lane outputs (0.6 ps) | 0.457 ps | 0.524 ps | 0.408 ps | phases bench, transistors |
| The same with doubled wire loads (0.6 ps) | 0.452 ps | 0.553 ps | 0.428 ps | phases bench, transistors |
| Ring's fastest frequency driving the dividers | 6.49 GHz | 4.90 GHz | 8.39 GHz | divider bench, transistors |
| Lock from reset (stretch row, 6 µs) | 5.81 µs | 5.81 µs | 5.81 µs | model bench, model |
| Loop filter capacitance as area (stretch row, no limit) | 1988 µm² | | | model bench, at 10 fF/µm² |
| Pump's dummy node less vcp at the first ref edge after the enable (within 3 mV) | 0.049 mV | 0.023 mV | 0.076 mV | loop bench, settling run |
| The same in the whole IP | 0.392 mV | 0.241 mV | -0.311 mV | loop bench, transistor run |
| The same with doubled wire loads, settling run and whole IP | 0.056, 0.394 mV | -0.016, 0.192 mV | 0.043, -0.330 mV | loop bench, both runs |
| The dummy node at any ref edge of the whole IP, largest (within 3 mV) | -2.780 mV | -1.126 mV | -7.826 mV | loop bench, transistor run (missed at ff) |
| The same with doubled wire loads (within 3 mV) | -2.072 mV | -1.328 mV | -5.932 mV | loop bench, transistor run (missed at ff) |
| Deterministic jitter at the lanes for 1 mV of supply ripple at 100 MHz, peak to peak | 8.84 ps | 7.66 ps | 8.99 ps | model bench, model (datasheet, Supply ripple) |
| The same at the worst tone between 1 MHz and 1 GHz | 95.3 ps at 6.1 MHz | 73.6 ps at 8.3 MHz | 120 ps at 5.9 MHz | model bench, model |

The loop bench holds the specification's two runs, a settling run with the ring and dividers as a fitted
block and a transistor run of the whole IP, because the whole transistor loop takes over 30 minutes of CPU a
corner (design notes, Runs and their cost). The whole loop runs outside CI. On the present filter it ran at
ss (band 1, trims 3 and 5) and ff (band 9, trims 3 and 2), at the reset and the calibrated trim (standalone
at 63052b7, transistors), and locked in all four,
with a static phase error of at most 1.88 ps and a model error of 3.59 to 11.18%, within 2.7 points of the
settling run (design notes, Whole loop on the 66-degree filter). Its record at every configuration on the
filter before is under Whole loop after the detector mend. The whole loop has not run again since the
phase-spacing monitor's taps went onto the lane outputs in the core; the loop bench's transistor run of the
whole IP in the sign-off carries them.

The sign-off also plants four faults in a copy of the project, each a slip that a designer could make (two
pairs of swapped pins, a wrong loss-of-lock threshold and an SDC delay in the wrong unit), and all four were
caught. pll_ctrl goes through the kit's stock OpenROAD flow to a routed block with no routing violation. Its
slack is in the table above, and its cell count, area and power are in the datasheet.

The release bars judge the specification's rows and faults, and not the project's own list in
signoff/pending, which still holds items that stand in the way of a release. The pump's dummy node strays
beyond 3 mV of vcp at later reference edges of the whole IP at ff (the dummy node's rows above). Two of the 27
points of the detector and pump's transfer lie beyond 5% of Icp, code 15 at vhi at ss and code 0 at vlo at tt
(design notes, Detector and pump about lock). The clean-clone CI at 045dfba took 54.1 minutes, within the
plan's 60 and over its next 40, and its sign-off's benches 24473 s of CPU, over the plan's 22000 s, since the
phase-spacing monitor in the core makes every iteration of the loop bench's transistor run 63% dearer (the
CI at 0f27079, with the monitor's circuit and not yet its logic, took 61.2 minutes). signoff/pending gives
each item with its best figure.

![Ring tuning curves at tt](doc/plots/tuning_curves.png)

![Lock from a 40 ps phase error at tt, the loop bench's settling run against the model (loop bench in the sign-off of the clean-clone CI at 9cf12c0)](doc/plots/lock_transient.png)

![Phase noise by source at ss, an estimate (model bench in the sign-off of the clean-clone CI at 9cf12c0)](doc/plots/phase_noise.png)

![Detector and pump gain about lock over Icp at tt, ss and ff, trim 3 and vcp 0.30 V (pump bench, transistors)](doc/plots/pump_transfer.png)

![The routed pll_ctrl, metals M1 to M7, axes in µm (make layout-plot on the GDS of make flow)](doc/plots/layout.png)

## Use

Two commands do everything on a fresh machine, from the project's root:

| Command | What it does | Time |
|---|---|---|
| `make` | installs the Python packages, runs the block benches at tt (ring, pump, divider, spur, phases, model), the filter sizing, the loop bench's two runs at tt, and writes the plots into doc/plots/ | somewhat over half an hour, an estimate from its benches' CPU (design notes, Runs and their cost) |
| `make test` | installs the Python packages, then runs the unit tests and prints pll_ctrl's generic cell count beside `signoff run signoff/jonspan.toml`, and prints each bench's CPU after the sign-off | about the 54 to 61 minutes of CI on 8 cores |

The project needs `signoff`, the sign-off command installed on these machines, along with ngspice 45 with
OSDI and the ASAP7 kit under `$PDK_ROOT`. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every check that failed is listed in `signoff/pending`, the one list of figures not yet met and of rows,
blocks and faults of the specification not yet built, each with its reason. CI prints that list.

The other targets run from the project's root too, at tt unless `CORNER` says otherwise:

| Target | What it does |
|---|---|
| `make CORNER=ss loop` | one bench (here the loop bench) at another corner |
| `make -j6 ring pump divider spur phases model` | the block benches side by side, each in its own folder under build/ |
| `make unit` | the unit tests alone |
| `make logic` | the logic bench |
| `make jitter` | the jitter estimate alone |
| `make phases-split` | the phases bench with the buffer-alone seed runs added |
| `make curves` | the ring bench at every corner and both wire scales, then the curvature fit and the logic's constants that it generates |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (design notes, Crossings) |
| `make flow` | pll_ctrl through the kit's stock OpenROAD flow (flow/config.mk, flow/constraint.sdc) to a routed block in build/flow, its flops' activity over one calibration and flow/report.tcl's slack, area and power for the flow bench, in about 7 minutes on four threads |
| `make activity` | the flops' activity over one calibration alone |
| `make layout-plot` | doc/plots/layout.png from the GDS of `make flow`, drawn with the klayout module of `$PYTHON_EXE` |
| `make pump CORNER=ss` | the detector and pump's transfer about lock at codes 0, 3 and 15 and at vlo, vmid and vhi, in about 67 minutes of CPU a corner at tt and ff (three runs at once) |
| `make transfer-plot` | that transfer drawn at tt, ss and ff, and the datasheet's table from those runs |
| `make -j3 loop-halving` | the loop bench's two runs at their steps and at half of them, one corner a job |
| `make -j3 loop-corners` | the whole transistor loop at tt, ss and ff side by side, outside CI (`WHOLE_AT=wire_scale=2` doubles the wire loads) |
| `make loop-calibrated CORNER=ss` | the whole loop at the trim that calibration picks, outside CI (design notes, Whole loop after the detector mend) |
| `make supply` | a 100 MHz tone of 1 mV on the ring's and lane buffers' supplies at the 4.0 GHz lock point, on transistors, against the model's open-loop figure |
| `make supply-table SIGNOFF_RUN=folder` | the datasheet's supply ripple tables from a sign-off run and the supply bench's run |
| `make datasheet SIGNOFF_RUN=folder` | the margins tables above and the datasheet's tables from a sign-off run's spec folder |
| `make signoff-plots SIGNOFF_RUN=folder` | the phase noise from the model bench at ss of a sign-off run, and fails until one exists |
| `bash .ci/run` | what CI runs: it installs what the project uses and calls `make test` |

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and `jonspan_core.sp` above them |
| rtl/ | pll_ctrl and its modules in SystemVerilog, and the constants package generated from the model |
| flow/ | pll_ctrl's configuration and SDC for the kit's stock OpenROAD flow, the report script that the flow bench reads, and the layout plot |
| benches/ | the command benches (ring, pump, divider, spur, phases, model, loop, logic, flow, jitter, supply), the calibration's switching activity for the flow's power run, the whole transistor loop, the clamp settling and pump mismatch runs, the bench's clock driver and the settling run's behavioural ring and dividers, and the Yosys netlist check of pll_ctrl |
| jonspan/ | the model package: filter sizing, calibration as the logic does it, the curvature fit, measurements, the jitter estimate, the supply ripple's deterministic jitter, the event-driven loop model, and the script that writes the margins and datasheet tables |
| signoff/ | the sign-off configuration, the locked limits (a copy) and the pending list |
| tests/ | unit tests of the model and the measurements, and their cases |
| doc/ | the datasheet, design notes, the design review and the plots |
