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
 bias: iref (10 uA) into the pump's own mirror; resistor ladder across vref (0.40 V) ─► buffered clamp taps
 logic (pll_ctrl, reference domain): sequencer, band search, trim, lock monitor, registers ─► band, trim, clamp, en, N
```

The ring is four pseudo-differential stages with cross-coupled inverters on about 1.3 mW, tuned coarsely by
a 4-bit switched-capacitor band and finely by a stacked PMOS header whose gate is vtune, so KVCO is negative
and the pump's up output sinks current. Each lane buffer decides between a phase and its complement, so it
switches at mid-swing whatever the ring's lowered supply. The pump steers each current between vcp and a
dummy node held at vcp by a unity-gain buffer. Its mirrors are long stacks in strong inversion, fed straight
from iref, and a 4-bit geometric trim scales both currents in steps of about 6.6%. The filter is Banerjee's
third-order network, sized once at tt by `python3 -m jonspan.sizing --measure --write`.

## Ports of jonspan_core

| Port | Direction | Function |
|---|---|---|
| ref | input | 250 MHz reference clock, full swing |
| iref | input | 10 µA reference current from the receiver, into the pump's mirror |
| vref | input | 0.40 V reference voltage from the receiver, across the clamp ladder |
| en | input | PFD enable (pfd_en_o of the logic); low holds the detector in reset |
| band0 to band3 | input | ring band code, band 0 the fastest |
| trim0 to trim3 | input | pump current trim code, reset value 8 |
| n0 to n4 | input | feedback divider ratio N, 10 to 16 |
| clamp0, clamp1 | input | tuning clamp: 00 free, 01 vlo, 10 vmid, 11 vhi |
| lane0_ph0 to lane3_ph7 | output | eight phases to each of the four lanes, 3 fF each |
| fb | output | feedback divider output, to the PFD |
| div8 | output | ring divided by 8, to the logic's frequency counter |
| vdd, vss | supply | 0.7 V supply and ground |

Lane buffer k takes ph(k) and its complement ph(k+4 mod 8). The codes are static inputs driven by pll_ctrl
(rtl/pll_ctrl.sv), whose register block holds N, manual overrides and the calibration status.

## Calibration

After reset the logic holds the detector in reset, clamps vtune at vmid and sets band 8 and trim 8. It
finds the band by a binary search on 128-cycle counts of div8 (both edges, so 32N at lock), steps the band
once more when the final vmid count shows that the fine range cannot reach the target, and then brackets the
target with two 256-cycle counts at vlo and two at vhi (128N between them, with 1% of margin). If no band
brackets the target, cal_fail is set. The difference of the two sums gives the ring's gain, corrected for
the curvature of the tuning curve by a fixed function of where the target lies between the counts and of
the measured fine range (jonspan/curvature_fit.py, fitted by `make curves` to the ring bench at every corner
and both wire scales). The logic then picks the trim code whose drawn pump current brings Icp·KVCO/N
nearest the value the filter was sized for, releases the clamp, enables the detector, and sets locked when
a 128-cycle count lies within 1% of 32N. A sliding 128-cycle count, renewed every 32 cycles, flags loss of
lock beyond 2%. Any write to N starts the sequence again from reset. jonspan/calibration.py does the same
arithmetic in Python, and the logic bench checks that the two agree bit for bit.

## Results

The figures below come from the `signoff run signoff/jonspan.toml` inside one `bash .ci/run` in a clean
clone of this tree (commit f4048cd; later commits change only documents; the run before it, at 982047c,
gave the same figures), with the corners of the specification (tt: 0.70 V, 25 °C; ss: 0.665 V, 125 °C, R and C +20%; ff: 0.735 V, -40 °C, R and C -20%) and
nominal wire loads, except where a row names another run. "Transistors" means the schematic netlists in
ngspice; "model" means the Python phase-domain model fed by block simulations at the same corner. Rows not
met are listed with their reason in `signoff/pending`.

| Row (the specification's limit) | tt | ss | ff | Run, source |
|---|---|---|---|---|
| Lowest band frequency (at most 2.5 GHz) | 1.28 GHz | 0.79 GHz | 2.18 GHz | ring bench, transistors |
| Highest band frequency (at least 4.0 GHz) | 7.00 GHz | 5.29 GHz | 9.06 GHz | ring bench, transistors |
| Smallest band overlap (at least 3%) | 14.1% | 9.3% | 15.9% | ring bench, transistors |
| Smallest fine range (at least 13%) | 23.0% | 20.2% | 23.1% | ring bench, transistors |
| Local KVCO ratio over the window (design aim 1.25) | 1.10 | 1.09 | 1.17 | ring bench, transistors |
| Lane duty cycle (design aim 50 ± 5%) | 48.7 to 50.0% | 48.4 to 50.6% | 48.7 to 49.8% | ring bench, transistors |
| Supply pushing at the 4.0 GHz lock point (design figure) | 10.6 GHz/V | 9.2 GHz/V | 10.4 GHz/V | ring bench, transistors |
| Ring power at 4.0 GHz (design aim 1 to 3 mW) | 1.33 mW | 0.87 mW | 2.25 mW | ring bench, transistors |
| Reference spur (at most -32 dBc) | -82.7 dBc | -87.9 dBc | -76.9 dBc | spur bench, transistors |
| Phase spacing, worst of 16 seeds (at most 3 ps) | 1.33 ps | 1.91 ps | 1.28 ps | phases bench, transistors |
| Sigma of one spacing (design aim 0.8 ps) | 0.57 ps | 0.73 ps | 0.53 ps | phases bench, transistors |
| div8 and feedback counts at 4.2 GHz and at the ring's fastest | exact | exact | exact | divider bench, transistors |
| Ring's fastest frequency driving the dividers | 7.01 GHz | 5.29 GHz | 9.07 GHz | divider bench, transistors |
| Bandwidth after trim (6.5 to 15 MHz) | 9.35 to 10.10 MHz | 10.69 to 11.99 MHz | 8.27 to 8.72 MHz | model bench, model |
| Phase margin after trim (at least 42°) | 52.8° | 47.5° | 49.0° | model bench, model |
| Icp·KVCO/N after trim (within 10%) | 7.6% | 7.7% | 6.3% | model bench, model |
| Random jitter, 10 kHz to 100 MHz at 4.0 GHz (at most 5 ps at ss) | 2.52 ps | 2.71 ps | 2.25 ps | model bench, estimate from .noise and the ring's ISF |
| Lock: settling run and both transistor runs (locked = 1) | 1 | 1 | 1 | loop bench, transistors (settling run with a behavioural ring) |
| Static phase error before trim (at most 25 ps) | 2.61 ps | 0.28 ps | 4.56 ps | loop bench settling run, transistors with a behavioural ring |
| Model against the settling run on ±40 ps steps (within 20%) | 7.2% | 5.7% | 10.1% | loop bench, model against transistors |
| Power at 4.0 GHz with lanes (at most 15 mW) | 3.14 mW | | | loop bench transistor run, transistors |
| Lock from reset (stretch, 6 µs) | 7.65 µs | 7.65 µs | 7.65 µs | model bench, model (missed) |
| Loop filter capacitance as area (no limit) | 1506 µm² | | | model bench, at 10 fF/µm² |

The logic bench (RTL in Icarus under cocotb around the event model, one run) reports no failed check,
cal_fail raised for an unreachable reference, loss of lock flagged within 120 reference cycles for ±3% and
never for ±1%, and no unknown output after reset. Its loop gain after the trim is 18.6% on a synthetic ring
with a 13% fine range at N = 10, beyond the trim's span, which misses the 10% row, and at most 3.98% on the
fitted curves of every corner (signoff/pending).

With doubled wire loads the ring's top band reaches 6.85, 5.16 and 8.89 GHz at tt, ss and ff, the phase
spacing is 1.36, 1.90 and 1.27 ps, the spur -81.6, -86.8 and -75.9 dBc (ring, phases and spur benches,
transistors), the loop gain after trim is 2.97%, 6.25% and 6.33% with the jitter at ss 2.67 ps (model
bench, model; the jitter an estimate), and the loop locks at every corner with 3.16, 0.90 and 5.16 ps of
static phase error and 7.5%, 6.0% and 10.8% between model and settling run (loop bench, transistors with a
behavioural ring in the settling run), all from the same sign-off run.

The sign-off plants three faults, each a slip that a designer could make, in a copy of the project (patches
under tests/faults/): the feedback counter's n0 and n1 pins swapped, which must fail feedback_count (divider
bench); the pump's trim0 and trim1 pins swapped, which must fail loop_gain_trim (model bench; on a patched
copy at tt the loop gain error after trim rose from 7.58% to 13.38%, model); and the lock monitor's loss
threshold at 1% instead of 2%, which must fail monitor_quiet (logic bench). All three were caught in the
sign-off run of the results table (faults, 3 of 3, 615 s).

The loop bench's settling run has the transistor PFD, pump, bias, clamp and filter with a behavioural ring
and dividers fitted to the ring bench at the corner. It starts from the band and trim that the logic's
calibration picks from transistor counts, vtune preset at the lock point and fb 40 ps late, settles, and then
takes a +40 ps and a -40 ps reference step, each judged against the model about the value settled before
it. The transistor runs are the whole IP, lanes included, started with the pump, bias and clamp at their
operating point and vtune at the free-running value found to 1e-4. With ref 20 ps ahead of fb and 20 ps
behind it from the same start, each runs five reference cycles after the detector's release and must show
16 ring cycles in every fb period, and the two moves of vtune against a run with the detector held must
have opposite signs. `locked` is 1 where the settling run locks and both transistor runs pass.

A loop bench run takes 67 to 78 minutes of CPU at a corner (4046 to 4660 s, loop bench logs), and `bash
.ci/run` took 91 minutes on 8 cores in the clean clone of the results table (spec 4849 s, faults 615 s),
over the 30 minutes aimed at (signoff/pending). The run before it, with the same figures, took 78 minutes,
its loop runs 3348 to 3840 s of CPU each.

![Ring tuning curves at tt](doc/plots/tuning_curves.png)

![Settling run at tt](doc/plots/lock_transient.png)

![Phase noise by source at ss, an estimate](doc/plots/phase_noise.png)


## Use

Two commands do everything on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make` | installs the Python packages, runs the block benches at tt (ring, pump, divider, spur, phases, model), the filter sizing, the loop bench, and writes the plots into doc/plots/ |
| `make test` | installs the Python packages, runs the unit tests, then `signoff run signoff/jonspan.toml` |

`make CORNER=ss loop` runs one bench at another corner. `make logic` runs the logic bench, `make jitter` the
jitter estimate alone, `make curves` the ring bench at every corner and both wire scales followed by the
curvature fit and the logic's constants that it generates, and `make crossings` each block's shortest bench at
the crossings of the specification's ranges (outside CI, recorded in doc/design_notes.rst). `make loop-full`
runs the whole transistor loop at tt from the settling run's start; its one run, on the first build's blocks,
locked with 5.10 ps of static phase error in 2670 s of CPU (transistors), and it has not been run on the
present blocks. `bash .ci/run` is what CI runs: it installs what the project uses and calls `make test`.

The project needs `signoff`, the sign-off command installed on these machines, along with ngspice 45 with
OSDI and the ASAP7 kit under `$PDK_ROOT`. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every check that failed is listed in `signoff/pending`, the one list of figures not yet met and of rows,
blocks and faults of the specification not yet built, each with its reason. CI prints that list.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and `jonspan_core.sp` above them |
| rtl/ | pll_ctrl and its modules in SystemVerilog, and the constants package generated from the model |
| benches/ | the command benches (ring, pump, divider, spur, phases, model, loop, logic, jitter) and the behavioural models of the settling run |
| jonspan/ | the model package: filter sizing, calibration as the logic does it, the curvature fit, measurements, the jitter estimate, the event-driven loop model |
| signoff/ | the sign-off configuration, the locked limits (a copy) and the pending list |
| tests/ | unit tests of the model and the measurements, and their cases |
| doc/ | design notes, the design review and the plots |
