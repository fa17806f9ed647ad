# Jonspan

Jonspan is an integer-N receive clock PLL for a four-lane serial receiver on the ASAP7 predictive FinFET kit.
It multiplies a 250 MHz reference by N = 10 to 16 and delivers eight phases from 2.5 to 4.0 GHz to every lane,
from 0.7 V (0.665 to 0.735 V) over -40 to 125 °C. It is a pre-layout design: every analog block is a
hand-written transistor netlist in `circuits/`, the phase-domain model and the benches are Python, and the
calibration logic is planned in SystemVerilog.

```
 ref ─► PFD ─up/dn─► charge pump ─vcp─► loop filter ──vtune──► ring VCO ─ph0..ph7─► lane buffers ─► 4 lanes x 8 phases
         ▲           (trim[3:0])    ▲   (R2 C1 C2 R3 C3)       (band[3:0])                │ out4 of ph0
         │                          │                                                      ├─► prescaler 2/3 ─► counter (N) ─┐
         │                  tune clamp (vlo, vmid, vhi)                                    └─► div8 ─► logic's counter       │
         └────────────────────────────────────────── fb ─────────────────────────────────────────────────────────────────────┘
 bias: plain mirror of iref (10 uA) ─► pump; resistor ladder across vref (0.40 V) ─► clamp voltages
```

The ring is four pseudo-differential stages with cross-coupled inverters, tuned coarsely by a 4-bit
switched-capacitor band and finely by a PMOS header whose gate is vtune, so KVCO is negative and the pump's
up output sinks current. The pump steers each current between vcp and a dummy node held at vcp by a
unity-gain buffer, and a 4-bit trim scales it. The filter is Banerjee's third-order network, sized once at
tt by `python3 -m jonspan.sizing`.

## Results

The figures below come from one `signoff run signoff/jonspan.toml` in this tree, with the corners of the
specification (tt: 0.70 V, 25 °C; ss: 0.665 V, 125 °C, R and C +20%; ff: 0.735 V, -40 °C, R and C -20%) and
wire loads at their nominal value. "Transistors" means the schematic netlists in ngspice; "model" means the
Python phase-domain model fed by block simulations at the same corner. Rows not met are listed with their
reason in `signoff/pending`.

| Row (the specification's limit) | tt | ss | ff | Run, source |
|---|---|---|---|---|
| Lowest band frequency (at most 2.5 GHz) | 1.11 GHz | 0.685 GHz | 1.91 GHz | ring bench, transistors |
| Highest band frequency (at least 4.0 GHz) | 5.66 GHz | 4.08 GHz | 7.71 GHz | ring bench, transistors |
| Smallest band overlap (at least 3%) | 15.7% | 6.1% | 17.9% | ring bench, transistors |
| Smallest fine range (at least 13%) | 24.8% | 17.6% | 25.1% | ring bench, transistors |
| Local KVCO ratio over the window (design aim 1.25) | 1.22 | 1.08 | 1.45 | ring bench, transistors |
| Reference spur (at most -32 dBc) | -90.9 dBc | -98.5 dBc | -81.9 dBc | spur bench, transistors |
| Phase spacing, worst of 16 seeds (at most 3 ps) | 10.0 ps | 18.8 ps | no value | phases bench, transistors (missed) |
| div8 and feedback counts at 4.2 GHz and at the ring's fastest | exact | exact | exact | divider bench, transistors |
| Ring's fastest frequency driving the dividers | 5.66 GHz | 4.08 GHz | 7.71 GHz | divider bench, transistors |
| Bandwidth after trim (6.5 to 15 MHz) | 9.13 to 10.24 MHz | 8.46 to 10.94 MHz | 8.13 to 8.91 MHz | model bench, model |
| Phase margin after trim (at least 42°) | 52.6° | 49.1° | 49.2° | model bench, model |
| Icp·KVCO/N after trim (within 10%) | 9.6% | 28.0% | 7.8% | model bench, model (missed at ss) |
| Locked: settling run and transistor run (1 = locked) | 1 | 1 | 1 | loop bench, transistors with a fitted behavioural ring in the settling run |
| Static phase error before trim (at most 25 ps) | 5.09 ps | 13.4 ps | 6.83 ps | loop bench settling run, transistors |
| Model against the settling run (within 20%) | 12.5% | 47% (missed) | 17.8% | loop bench, model and transistors |
| Power at 4.0 GHz with lanes (at most 15 mW) | 0.560 mW | | | loop bench transistor run, transistors |
| Loop bench CPU time, settling run and transistor run | 359 s and 700 s | 361 s and 683 s | 355 s and 711 s | loop bench |
| Loop filter capacitance as area (no limit) | 1374 um2 | | | model bench, at 10 fF/um2 |
| Random jitter at ss (at most 5 ps) | | not built | | |

The loop bench runs two runs at N = 16 (4.0 GHz) in place of the whole transistor loop. The settling run
has the transistor PFD, pump, bias, clamp and filter with a behavioural ring and dividers fitted to the
ring bench at the corner, starting from the band that the bracket rule picks from transistor counts, the
trim at its reset value 8, vtune preset at the lock point and fb 40 ps late; it lasts 60 reference cycles,
and lock is judged on the last 10. The transistor run is the whole IP, lanes included, for ten reference
cycles started in lock with ref 20 ps ahead of fb, and must show 16 ring cycles in every fb period and a
correction of the right sign. The rows with doubled wire loads, the logic's rows and the flow's rows are in
`signoff/pending` with their state. The jitter row needs a noise estimate, which is not built yet. The
power excludes the calibration logic, which is not written yet.

![Ring tuning curves at tt](doc/plots/tuning_curves.png)

![Settling run at tt](doc/plots/lock_transient.png)


## Use

Two commands do everything on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make` | installs the Python packages, runs the block benches at tt (ring, pump, divider), the filter sizing, the loop bench's two runs, and writes the plots into doc/plots/ |
| `make test` | installs the Python packages, runs the unit tests, then `signoff run signoff/jonspan.toml` |

`make CORNER=ss loop` runs one bench at another corner, and `make loop-full` runs the whole transistor loop
at tt from the settling run's start. Its one run locked with 5.10 ps of static phase error in 2670 s of CPU
(transistors). `bash .ci/run` is what CI runs: it installs what the project uses and
calls `make test`.

The project needs `signoff`, the sign-off command installed on these machines, along with ngspice 45 with
OSDI and the ASAP7 kit under `$PDK_ROOT`. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every check that failed is listed in `signoff/pending`, the one list of figures not yet met and of rows,
blocks and faults of the specification not yet built, each with its reason. CI prints that list.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and `jonspan_core.sp` above them |
| benches/ | the command benches (ring, pump, divider, loop) and the behavioural models of the settling run |
| jonspan/ | the model package: filter sizing, calibration, measurements, the event-driven loop model |
| signoff/ | the sign-off configuration, the locked limits (a copy) and the pending list |
| tests/ | unit tests of the model and the measurements, and their cases |
| doc/ | design notes, the design review and the plots |
