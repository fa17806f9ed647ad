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

RESULTS_TABLE

## Use

Two commands do everything on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make` | installs the Python packages, runs the block benches at tt (ring, pump, divider), the filter sizing, the loop bench's two runs, and writes the plots into doc/plots/ |
| `make test` | installs the Python packages, runs the unit tests, then `signoff run signoff/jonspan.toml` |

`make CORNER=ss loop` runs one bench at another corner, and `make loop-full` runs the whole transistor loop
at tt once (about an hour of CPU). `bash .ci/run` is what CI runs: it installs what the project uses and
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
