==================
Jonspan datasheet
==================

Jonspan is an integer-N receive clock PLL for a four-lane serial receiver on the ASAP7 predictive FinFET
kit. It multiplies a 250 MHz reference by N = 10 to 16 and gives each of the four lanes eight phases at
2.5 to 4.0 GHz, 45° apart. It runs from 0.7 V over -40 to 125 °C and calibrates itself after reset and
after each write to NDIV: it picks the ring's band, measures the ring's gain and trims the pump current so
that Icp·KVCO/N, and with it the loop bandwidth and phase margin, stays where the filter was sized at the
temperature where the calibration ran. Band and trim then stay held while the ring's gain moves with
temperature, so a die that moves across the temperature range after calibration can leave the bandwidth and
phase margin outside 6.5 to 15 MHz and 42°, and a write to NDIV calibrates again (Calibration).

The IP is two parts. jonspan_core is the analog core (PFD, charge pump with its bias and trim, tuning
clamp, loop filter, ring VCO, lane buffers and dividers), delivered as transistor netlists. pll_ctrl is
the calibration and control logic in synthesisable SystemVerilog, clocked by the reference.

Every figure in this datasheet is pre-layout. Figures marked transistors come from ngspice on the
schematic netlists, figures marked model from the Python phase-domain model fed by block simulations at
the same corner, and the jitter is an estimate. Each table names the run that made it.

Block diagram
=============

.. code-block:: text

    ref ─► PFD ─up/dn─► charge pump ─vcp─► loop filter ──vtune──► ring VCO ─ph0..ph7─► lane buffers ─► 4 lanes x 8 phases
            ▲           (trim[3:0])    ▲   (R2 C1 C2 R3 C3)       (band[3:0])                │
            │                          │                                                      ├─► prescaler 2/3 ─► counter (N) ─┐
            │                  tune clamp (vlo, vmid, vhi)                                    └─► div8 ─► pll_ctrl's counter    │
            └──────────────────────────────────────────── fb ───────────────────────────────────────────────────────────────────┘
    bias: iref (10 uA) into a diode whose gate drives the pump, and a resistor ladder across vref (0.40 V) for the clamp taps
    pll_ctrl (reference domain): sequencer, band search, pump trim, lock monitor, registers ─► band, trim, clamp, en, N

Features
========

- Integer N from 10 to 16 at a 250 MHz reference, 2.5 to 4.0 GHz out.
- Eight phases to each of four lanes, each lane buffer deciding between a phase and its complement.
- Four-stage pseudo-differential ring with 16 switched-capacitor bands and a PMOS header for fine tuning.
- Tri-state PFD whose reset outlasts the pump's switching, so that the detector and pump's gain about lock
  stays near Icp.
- Current-steering charge pump with a dummy branch held at vcp, and a 4-bit geometric trim in 7.5% steps
  from 31.7 to 93.3 µA at tt, 39.4 µA at the reset code 3 (pump bench, tt, transistors).
- Third-order passive loop filter, sized once at tt.
- Self-calibration after reset and after every write to N: band search, gain measurement between two
  clamp voltages with a correction for the tuning curve's curvature, and the pump trim.
- Lock and loss-of-lock flags from a sliding 128-cycle frequency count.
- Register port for N, manual overrides of every analog control, and status.
- Phase-spacing monitor that reads the eight spacings of a lane against an eighth of the period on a
  register write, once the loop is closed, and flags a lane beyond a set threshold.

Pins
====

jonspan_core
------------

.. list-table::
   :header-rows: 1
   :widths: 18 10 16 56

   * - Pin
     - Direction
     - Domain
     - Function
   * - ref
     - input
     - reference
     - 250 MHz reference clock, full swing
   * - iref
     - input
     - analog
     - 10 µA reference current from the receiver, into the bias diode
   * - vref
     - input
     - analog
     - 0.40 V reference voltage from the receiver, across the clamp ladder
   * - en
     - input
     - reference
     - PFD enable (pfd_en_o of pll_ctrl); low holds the detector in reset
   * - band0 to band3
     - input
     - static
     - ring band code, band 0 the fastest
   * - trim0 to trim3
     - input
     - static
     - pump current trim code, 40 µA at code 3
   * - n0 to n4
     - input
     - static
     - feedback divider ratio N, 10 to 16
   * - clamp0, clamp1
     - input
     - static
     - tuning clamp: 00 free, 01 vlo, 10 vmid, 11 vhi
   * - lane0_ph0 to lane3_ph7
     - output
     - VCO
     - eight phases to each of the four lanes, 3 fF each
   * - fb
     - output
     - reference
     - feedback divider output, to the PFD
   * - div8
     - output
     - VCO / 8
     - ring divided by 8, to clk_div8_i of pll_ctrl
   * - mon_lane0, mon_lane1
     - input
     - static
     - phase-spacing monitor: lane read
   * - mon_sel0 to mon_sel2
     - input
     - static
     - phase-spacing monitor: pair k read, from ph k's rising edge to ph k+1's
   * - mon_code0 to mon_code6
     - input
     - static
     - phase-spacing monitor: threshold code, vdd·(136 + code)/1600
   * - mon_zero
     - input
     - static
     - phase-spacing monitor: auto-zero while high, once before each search
   * - mon_en
     - input
     - static
     - phase-spacing monitor enable; low leaves the monitor static with no current but leakage
   * - mon_sample
     - input
     - clock
     - phase-spacing monitor: the comparator decides on its rising edge
   * - mon_out
     - output
     - static
     - phase-spacing monitor: high while the pair's mean lies above the threshold
   * - vdd, vss
     - supply
     -
     - 0.7 V supply and ground

Lane buffer k drives phase k of every lane from ph(k) and its complement ph(k+4 mod 8). The sequencer in
pll_ctrl changes band and trim only while the detector is held in reset; a register override can change
them at any time.

pll_ctrl
--------

.. list-table::
   :header-rows: 1
   :widths: 18 10 16 56

   * - Pin
     - Direction
     - Domain
     - Function
   * - clk_ref_i
     - input
     - reference
     - the 250 MHz reference, which clocks every flop
   * - rst_ni
     - input
     - reference
     - active-low reset, asserted asynchronously and released through two flops on clk_ref_i; register
       writes in the two cycles after release are ignored
   * - clk_div8_i
     - input
     - VCO / 8
     - div8 of jonspan_core; a Gray counter on each of its edges, each sampled through two flops in the
       reference domain
   * - band_o[3:0]
     - output
     - reference
     - band code to band0 to band3; this and the next three outputs come from flops after the override
   * - trim_o[3:0]
     - output
     - reference
     - trim code to trim0 to trim3
   * - clamp_o[1:0]
     - output
     - reference
     - clamp code to clamp0 and clamp1
   * - pfd_en_o
     - output
     - reference
     - detector enable to en
   * - ndiv_o[4:0]
     - output
     - reference
     - N to n0 to n4
   * - locked_o
     - output
     - reference
     - a 128-cycle count lies within 1% of 32N
   * - lol_o
     - output
     - reference
     - loss of lock: after locked, a count beyond 2% of 32N, or no lock within 1024 cycles of Close;
       held until calibration restarts
   * - cal_done_o
     - output
     - reference
     - calibration has ended and the loop is closed
   * - cal_fail_o
     - output
     - reference
     - no band brackets the target; the loop is closed on the last band tried
   * - addr_i[3:0], wdata_i[7:0], we_i
     - input
     - reference
     - register write port, written on the rising edge of clk_ref_i
   * - rdata_o[7:0]
     - output
     - reference
     - register read data, combinational from addr_i
   * - mon_en_o, mon_lane_o[1:0], mon_sel_o[2:0]
     - output
     - reference
     - phase-spacing monitor enable, lane and pair, to mon_en, mon_lane0 and mon_lane1, mon_sel0 to
       mon_sel2; this and the next two outputs come from flops
   * - mon_code_o[6:0]
     - output
     - reference
     - phase-spacing monitor threshold code to mon_code0 to mon_code6
   * - mon_zero_o, mon_sample_o
     - output
     - reference
     - phase-spacing monitor auto-zero and comparator clock, each high for one reference cycle
   * - mon_out_i
     - input
     - asynchronous
     - mon_out of jonspan_core, sampled through two flops since the latch may resolve late near its
       threshold

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 10 10 44

   * - Address
     - Register
     - Field
     - Reset
     - Access
     - Function
   * - 0x0
     - NDIV
     - [4:0]
     - 16
     - RW
     - feedback ratio N, 10 to 16; a write restarts calibration from reset
   * - 0x1
     - OVERRIDE
     - [0]
     - 0
     - RW
     - drive band, trim, clamp and the PFD enable from the fields below instead of the sequencer
   * -
     -
     - [1]
     - 0
     - RW
     - PFD enable while overridden
   * -
     -
     - [3:2]
     - 0
     - RW
     - clamp code while overridden
   * - 0x2
     - CODES
     - [3:0]
     - 8
     - RW
     - band code while overridden
   * -
     -
     - [7:4]
     - 3
     - RW
     - trim code while overridden
   * - 0x3
     - STATUS
     - [0]
     - 0
     - RO
     - locked
   * -
     -
     - [1]
     - 0
     - RO
     - loss of lock
   * -
     -
     - [2]
     - 0
     - RO
     - calibration done
   * -
     -
     - [3]
     - 0
     - RO
     - calibration failed
   * - 0x4
     - RESULT
     - [3:0]
     - 8
     - RO
     - band that calibration chose
   * -
     -
     - [7:4]
     - 3
     - RO
     - trim code that calibration chose
   * - 0x5
     - MONITOR
     - [1:0]
     - 0
     - WO
     - a write asks for a read of this lane's eight spacings
   * -
     -
     - [3:0]
     - 0
     - RO
     - lane flags: bit l is set when lane l's last read found a spacing beyond the threshold
   * -
     -
     - [7]
     - 0
     - RO
     - busy: a read is asked for or running
   * - 0x6
     - THRESHOLD
     - [7:0]
     - 51
     - RW
     - flag threshold in T/6400 (51 is 1.99 ps at N = 16)
   * - 0x7
     - SPACING
     - [2:0]
     - 0
     - WO
     - pair k whose error reads back, from ph k's rising edge to ph k+1's
   * -
     -
     - [6:0]
     - 0
     - RO
     - size of pair k's error in T/6400, saturating at 127
   * -
     -
     - [7]
     - 0
     - RO
     - sign: set when pair k is shorter than an eighth of the period

Unused addresses read as zero and ignore writes.

Operating conditions
====================

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 10 18

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Corner
   * - Supply vdd
     - 0.665
     - 0.70
     - 0.735
     - V
     - ss, tt, ff
   * - Junction temperature
     - -40
     - 25
     - 125
     - °C
     - ff, tt, ss
   * - Reference frequency
     -
     - 250
     -
     - MHz
     -
   * - iref, into the bias diode
     -
     - 10
     -
     - µA
     -
   * - Output resistance of the iref source
     - 3
     -
     -
     - MΩ
     - tt, ss, ff, ss at -40 °C
   * - vref, across the clamp ladder
     -
     - 0.40
     -
     - V
     -
   * - Load on each lane phase
     -
     - 3
     -
     - fF
     -

The slow corner (ss) is 0.665 V and 125 °C with resistors and capacitors 20% high, and the fast corner
(ff) is 0.735 V and -40 °C with them 20% low. The pump's currents are mirrored from iref, and the clamp's
voltages are taps of vref, so an error in either passes into Icp·KVCO/N after trim one for one: 1% of
iref moves the pump current by 1%, and 1% of vref moves the span over which the gain is measured by 1%.
This follows from the circuit's structure and was not run as a sweep. The bias diode holds iref at 0.24
to 0.30 V, so the iref source's own resistance takes part of iref: between a 1 MΩ and a 100 MΩ source Icp
moves by 2.45% at ss, 2.66% at tt, 2.76% at ff and 3.05% at ss and -40 °C (pump bench on the second pump,
transistors, in the design notes' table of that run). Icp
stays within 1% of its value from an ideal source when the source has at least 2.4, 2.6, 2.7 and 3.0 MΩ
there, hence the 3 MΩ above. The benches feed iref through 1 MΩ, so their pump currents are about 2.5%
below those of an ideal source. The benches drive ref from a source with 20 ps edges through a pair of
4-fin inverters.

Electrical characteristics
==========================

The table gives the least, typical (tt) and greatest value over tt, ss and ff, first with the estimated
wire loads and then with every wire load doubled, which stands in for a layout on this kit. The Run
column names the bench; the corner of each value is in that bench's log of the same run.

.. begin characteristics table
.. Generated by ``python3 -m jonspan.datasheet`` from the sign-off run (signoff run signoff/jonspan.toml) of the clean-clone CI at 58bcc1c; do not edit by hand.

.. list-table:: From the sign-off run (signoff run signoff/jonspan.toml) of the clean-clone CI at 58bcc1c
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Min, wire x2
     - Typ, wire x2
     - Max, wire x2
     - Unit
     - Run, source
   * - Lowest frequency, band 15
     - vtune 0.38 V (vhi)
     - 0.927
     - 1.35
     - 2.08
     - 0.927
     - 1.35
     - 2.08
     - GHz
     - ring bench, transistors
   * - Highest frequency, band 0
     - vtune 0.22 V (vlo)
     - 5.42
     - 6.8
     - 8.44
     - 5.3
     - 6.66
     - 8.3
     - GHz
     - ring bench, transistors
   * - Band overlap, smallest
     - adjacent bands
     - 5.65
     - 14
     - 19.5
     - 5.64
     - 14.2
     - 19.8
     - %
     - ring bench, transistors
   * - Fine range, smallest
     - one band, vtune 0.22 to 0.38 V
     - 15.8
     - 22.4
     - 26.2
     - 15.9
     - 22.4
     - 26.3
     - %
     - ring bench, transistors
   * - KVCO at the 4.0 GHz lock point
     - lock band
     - -7.57
     - -6.43
     - -4.43
     - -7.49
     - -6.45
     - -4.38
     - GHz/V
     - ring bench, transistors
   * - Duty cycle of the ring, least
     - every band
     - 48.8
     - 49.2
     - 49.2
     - 48.8
     - 49.2
     - 49.2
     - %
     - ring bench, transistors
   * - Duty cycle of the ring, most
     - every band
     - 49.8
     - 50
     - 50.1
     - 49.8
     - 50
     - 50.1
     - %
     - ring bench, transistors
   * - Lane duty cycle, least
     - 4.0 GHz, 3 fF lane load
     - 48.6
     - 49.3
     - 49.6
     - 48.6
     - 49.3
     - 49.6
     - %
     - phases bench, transistors
   * - Lane duty cycle, most
     - 4.0 GHz, 3 fF lane load
     - 50.7
     - 50.7
     - 50.8
     - 50.6
     - 50.7
     - 50.8
     - %
     - phases bench, transistors
   * - Supply pushing
     - 4.0 GHz lock point
     - 0.161
     - 0.161
     - 0.48
     - 0.187
     - 0.187
     - 0.577
     - GHz/V
     - ring bench, transistors
   * - Phase spacing error, worst seed
     - 4.0 GHz, 16 mismatch seeds
     - 0.899
     - 1.06
     - 1.28
     - 0.893
     - 1.05
     - 1.27
     - ps
     - phases bench, transistors
   * - Loop bandwidth, smallest
     - after trim at the same temperature, every band and N
     - 9.02
     - 9.89
     - 11.3
     - 8.59
     - 9.69
     - 11.2
     - MHz
     - model bench, model
   * - Loop bandwidth, largest
     - after trim at the same temperature, every band and N
     - 9.71
     - 10.6
     - 12.3
     - 9.2
     - 10.5
     - 12.1
     - MHz
     - model bench, model
   * - Phase margin, smallest
     - after trim at the same temperature, every band and N
     - 53.7
     - 58.3
     - 58.3
     - 54.2
     - 58.4
     - 58.4
     - deg
     - model bench, model
   * - Icp·KVCO/N after trim, largest deviation
     - every band and N
     - 5.21
     - 5.21
     - 7.05
     - 4.96
     - 5.49
     - 6.61
     - %
     - model bench, model
   * - Static phase error
     - 4.0 GHz, trim at reset
     - 1.18
     - 1.18
     - 1.74
     - 1.39
     - 1.9
     - 1.9
     - ps
     - loop bench, settling run
   * - Reference spur
     - 250 MHz offset, 4.0 GHz
     - -77.7
     - -71.1
     - -66.5
     - -74.8
     - -68.9
     - -64.4
     - dBc
     - spur bench, transistors
   * - Random jitter, 10 kHz to 100 MHz
     - 4.0 GHz
     - 2.39
     - 
     - 2.39
     - 2.37
     - 
     - 2.37
     - ps
     - model bench, estimate from .noise and the ring's ISF
   * - Pump current at the reset trim code 3
     - vcp at the lock point
     - 39.4
     - 39.4
     - 39.6
     - 39.4
     - 39.4
     - 39.6
     - µA
     - model bench, model
   * - Lock time from reset
     - N = 16, calibration included
     - 5.81
     - 5.81
     - 5.81
     - 5.81
     - 5.81
     - 5.81
     - µs
     - model bench, model
   * - Loop filter capacitance as area
     - at 10 fF/µm²
     - 1982
     - 1982
     - 1982
     - 1982
     - 1982
     - 1982
     - µm²
     - model bench, model
.. end characteristics table

Detector and pump gain about lock
---------------------------------

In lock the phase error stays within a few picoseconds, so the loop's gain is the slope of the charge that
the detector and pump move in one reference cycle against the phase error there (Kpd), not the pump's DC
current. The PFD's reset is delayed until both steering pairs have settled, which holds Kpd near Icp. The
table gives the slope between ±2 ps and between ±40 ps about the offset at which the net charge is zero,
over Icp at the same code and vcp, and that offset (fb later than ref), at each corner (pump bench
standalone at f1e8da5 for tt and ff and at eeee410 for ss, transistors, wire scale 1). The model bench
measures Kpd again at the 4.0 GHz lock point and the trim that calibration picks there, and takes it for
the bandwidth, phase margin, jitter and lock time (rows kpd_lock and kpd_lock_wire2 in the README).

.. begin transfer table

.. Generated by `python3 -m jonspan.transfer_table tt=build/pump/tt/transfer.csv ss=build/pump/ss/transfer.csv ff=build/pump/ff/transfer.csv`; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - vcp (V)
     - Icp (µA)
     - Slope ±2 ps / Icp
     - Slope ±40 ps / Icp
     - Zero-charge offset (ps)
   * - tt
     - 0
     - 0.22
     - 31.7
     - 1.053
     - 0.976
     - +3.82
   * - tt
     - 0
     - 0.30
     - 31.7
     - 1.034
     - 0.975
     - +2.09
   * - tt
     - 0
     - 0.38
     - 31.7
     - 1.005
     - 0.976
     - +0.42
   * - tt
     - 3
     - 0.22
     - 39.3
     - 1.042
     - 0.977
     - +3.18
   * - tt
     - 3
     - 0.30
     - 39.4
     - 1.021
     - 0.975
     - +1.65
   * - tt
     - 3
     - 0.38
     - 39.3
     - 1.005
     - 0.977
     - +0.18
   * - tt
     - 15
     - 0.22
     - 93.3
     - 1.033
     - 0.982
     - +2.08
   * - tt
     - 15
     - 0.30
     - 93.3
     - 1.011
     - 0.980
     - +0.65
   * - tt
     - 15
     - 0.38
     - 93.3
     - 1.018
     - 0.987
     - -0.95
   * - ss
     - 0
     - 0.22
     - 31.9
     - 1.042
     - 0.989
     - +4.56
   * - ss
     - 0
     - 0.30
     - 32.0
     - 1.027
     - 0.986
     - +1.61
   * - ss
     - 0
     - 0.38
     - 32.0
     - 1.027
     - 0.993
     - -1.18
   * - ss
     - 3
     - 0.22
     - 39.6
     - 1.043
     - 0.991
     - +4.29
   * - ss
     - 3
     - 0.30
     - 39.6
     - 1.027
     - 0.987
     - +1.31
   * - ss
     - 3
     - 0.38
     - 39.6
     - 1.033
     - 0.998
     - -2.05
   * - ss
     - 15
     - 0.22
     - 93.2
     - 1.046
     - 0.998
     - +5.49
   * - ss
     - 15
     - 0.30
     - 93.5
     - 1.040
     - 1.003
     - +0.21
   * - ss
     - 15
     - 0.38
     - 93.2
     - 1.120
     - 1.067
     - -13.14
   * - ff
     - 0
     - 0.22
     - 31.7
     - 1.020
     - 0.967
     - +3.50
   * - ff
     - 0
     - 0.30
     - 31.7
     - 1.040
     - 0.961
     - +2.15
   * - ff
     - 0
     - 0.38
     - 31.7
     - 1.001
     - 0.962
     - +0.77
   * - ff
     - 3
     - 0.22
     - 39.4
     - 1.041
     - 0.965
     - +2.86
   * - ff
     - 3
     - 0.30
     - 39.4
     - 1.031
     - 0.963
     - +1.70
   * - ff
     - 3
     - 0.38
     - 39.4
     - 1.011
     - 0.964
     - +0.51
   * - ff
     - 15
     - 0.22
     - 93.5
     - 1.032
     - 0.974
     - +1.35
   * - ff
     - 15
     - 0.30
     - 93.4
     - 0.998
     - 0.972
     - +0.62
   * - ff
     - 15
     - 0.38
     - 93.4
     - 0.983
     - 0.973
     - -0.15

.. end transfer table

Supply ripple
-------------

The ring's header holds its gate-source voltage against vdd. The loop filter's capacitors return to vdd,
so vtune rides on the supply, and the fixed fingers' gate comes from a diode on vdd through an RC returned
to vdd. Only the header's output conductance and the lane buffers then pass the supply to the lanes. A tone
of amplitude A at fm moves the ring's phase by 2π·Kvdd·A/s, with Kvdd the pushing, and the lane buffers'
delay by Kd·A, with Kd their delay sensitivity. The dividers take their clock from a lane buffer, so the loop
corrects both parts alike, and the lanes' edges move by

   Δt(s) = (-Kvdd/(fout·s) + Kd) · A · 1/(1 + G(s))

G(s) is the open loop at the 4.0 GHz lock point, with Kpd at the trim that calibration picks there, \|KVCO\|,
N = 16, the corner's filter parts and the sampling delay of half a reference period, as for the bandwidth
rows. The lanes see twice \|Δt\| peak to peak. This is deterministic jitter at the tone's frequency, not
random jitter, and it adds to the random jitter row linearly rather than in quadrature. Well below the loop's
bandwidth the loop removes most of the tone. From about the bandwidth to a few times it 1/(1 + G) rises above
one, so the tone that moves the lanes most lies a little below the bandwidth. A supply step of 10 mV with a
1 ns edge runs through the same loop, sampled once a reference cycle, for the lanes' largest displacement
after it (the project's row supply_step, at most 40 ps).

The model bench takes Kvdd and Kd at its own lock point from a deck that holds every path the supply takes:
the ring with its header and the header's bias, the lane buffers with their loads and the phase-spacing
monitor's taps, and the loop filter floating at the lock voltage on vdd, with the detector and pump held off
as en low holds them. It steps the one vdd by 10 mV with a 1 ns edge and compares the ring's and the lane's
edges with a twin run without the step, which takes out the drift that both share after their start. Every
path holds its gate-source voltages against vdd at every frequency below the ring's decoupling pole, so the
model takes Kvdd and Kd as flat in frequency. The supply bench (``make supply``) checks the open-loop figure
on transistors with a tone on the same deck at 100 MHz and at the worst tone.

The two tables below come from the design before the ring's header was held against vdd, the first from the
sign-off of the clean-clone CI at 9cf12c0 and the second from the supply bench at 1d21fb7.

.. begin supply table
.. Generated by ``python3 -m jonspan.supply_table build/signoff/jonspan/spec --check build/supply/tt``; do not edit by hand.

.. list-table:: Deterministic jitter at the lanes in ps peak to peak for 1 mV of supply ripple, closed loop, at 4.0 GHz (from the sign-off of the clean-clone CI at 9cf12c0, model bench, model)
   :header-rows: 1

   * - Tone on vdd
     - tt
     - ss
     - ff
   * - 1 MHz
     - 38.4
     - 38.4
     - 32.4
   * - 10 MHz
     - 88.0
     - 73.2
     - 98.7
   * - 100 MHz
     - 8.84
     - 7.66
     - 8.99
   * - 1 GHz
     - 0.872
     - 0.766
     - 0.870
   * - Worst tone
     - 95.3 at 6.06 MHz
     - 73.6 at 8.31 MHz
     - 120 at 5.89 MHz

.. list-table:: Open-loop check on transistors, deterministic jitter peak to peak (from the supply bench standalone at 1d21fb7, make supply CORNER=tt, transistors)
   :header-rows: 1

   * - Corner
     - Tone
     - Ripple (mV)
     - Transistors (ps per mV)
     - Model, open loop (ps per mV)
     - Ratio
     - Angle from the model (deg)
     - Pushing (GHz/V)
   * - tt
     - 100 MHz
     - 1
     - 8.82
     - 8.71
     - 1.012
     - -2.4
     - 10.95
.. end supply table

On the held header the model bench gives the figures below at its 4.0 GHz lock point (band 5, 0.2892 V and
trim 4 at tt, band 2, 0.3180 V and trim 9 at ss, band 9, 0.3019 V and trim 1 at ff), with the doubled wire
loads' figure in parentheses. The supply bench's transistor check at tt, band 4 and 0.3458 V reads 3.634 ps per mV against the
model's open-loop 3.733 ps at the worst tone, 6.137 MHz (0.974, 5.3° apart), and 0.3082 against 0.2342 ps at
100 MHz (1.316, 8.6° apart), outside the 20% asked (supply bench standalone at e30b107, transistors, design
notes, Supply rejection). It has not run at ss or ff on the held header.

.. list-table:: Supply ripple on the header held against vdd, closed loop at 4.0 GHz (from the sign-off run (signoff run signoff/jonspan.toml) of the clean-clone CI at 58bcc1c, model bench, model fed by a stepped transistor deck of the supply's paths)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Deterministic jitter for 1 mV at 1 MHz (ps peak to peak)
     - 1.62 (1.15)
     - 1.99 (2.38)
     - 1.49 (1.54)
   * - The same at 10 MHz
     - 3.71 (2.56)
     - 3.88 (4.59)
     - 4.73 (4.90)
   * - The same at 100 MHz
     - 0.378 (0.257)
     - 0.429 (0.498)
     - 0.442 (0.458)
   * - The same at 1 GHz
     - 0.0615 (0.0573)
     - 0.0823 (0.0891)
     - 0.0531 (0.0554)
   * - The same at the worst tone
     - 4.02 at 6.07 MHz (2.84 at 5.78 MHz)
     - 3.88 at 9.88 MHz (4.60 at 9.08 MHz)
     - 5.57 at 6.12 MHz (5.74 at 6.15 MHz)
   * - Lanes' largest displacement after a 10 mV step with a 1 ns edge (ps)
     - 15.0 (10.5)
     - 15.9 (18.9)
     - 18.1 (18.7)
   * - Supply pushing at the lock point, from the step on the deck (GHz/V)
     - 0.464 (0.311)
     - 0.532 (0.618)
     - 0.535 (0.555)
   * - Lane buffers' delay against vdd (ps/V)
     - -24.6 (-25.9)
     - -35.3 (-37.1)
     - -15.8 (-16.7)

Power
-----

Power at 4.0 GHz (N = 16) at tt. The dividers' row is the largest over N at a 4.2 GHz input, and the row
of the remaining blocks is what is left of the whole IP's power. pll_ctrl's row comes from the routed block
at the larger of the flow's two Liberty corners, with its flops switching as they do over one calibration.

.. begin power table
.. Generated by ``python3 -m jonspan.datasheet`` from the sign-off run (signoff run signoff/jonspan.toml) of the clean-clone CI at 58bcc1c; do not edit by hand.

.. list-table:: From the sign-off run (signoff run signoff/jonspan.toml) of the clean-clone CI at 58bcc1c
   :header-rows: 1

   * - Block
     - tt
     - tt, wire x2
     - Unit
     - Run, source
   * - Ring at 4.0 GHz
     - 1.25
     - 1.28
     - mW
     - ring bench, transistors
   * - Prescaler, feedback counter and div8 at 4.2 GHz, largest over N
     - 0.0129
     - 0.0174
     - mW
     - divider bench, transistors
   * - Lane buffers, pump, bias, clamp and PFD, by difference
     - 4.75
     - 4.67
     - mW
     - difference of the rows above and below
   * - Whole IP in lock, lanes loaded
     - 6.02
     - 5.97
     - mW
     - loop bench, transistor run (the whole IP)
   * - pll_ctrl at the activity of one calibration
     - 0.489
     - 0.489
     - mW
     - flow bench, routed pll_ctrl with extracted wires, the larger of its corners
   * - Whole IP with pll_ctrl
     - 6.51
     - 6.46
     - mW
     - sum of the two rows above
.. end power table

pll_ctrl implementation
-----------------------

pll_ctrl goes through the kit's stock OpenROAD flow (``make flow``) at a core utilisation of 50%, timed at
the kit's SS and FF Liberty corners with a 5% derate on every delay. clk_ref_i is constrained at 250 MHz
and clk_div8_i at 882 ps, the ring's highest frequency at ff (9.07 GHz, divider bench) over 8, so the
block meets timing at any N the ring can reach. The slack at each corner is in the README's results
table. The power below takes each flop's switching from an RTL simulation of one calibration to lock at
N = 16 (``benches.activity``, ring model at tt; the calibration ends at band 4 and trim 2, in ``make flow``
at eac6430 and again with the bracket's one count at each clamp), with clk_div8_i at 500 MHz. The flops of
the two state machines, which synthesis re-encodes, keep OpenSTA's default activity (24 flops at eac6430,
22 with the one count).

.. begin logic table
.. Generated by ``python3 -m jonspan.datasheet`` from the sign-off run (signoff run signoff/jonspan.toml) of the clean-clone CI at 58bcc1c; do not edit by hand.

.. list-table:: From the sign-off run (signoff run signoff/jonspan.toml) of the clean-clone CI at 58bcc1c, flow bench
   :header-rows: 1

   * - Parameter
     - Value
     - Unit
   * - Standard cells, without fill and taps
     - 5652
     - 
   * - Standard-cell area
     - 688.4
     - µm²
   * - Die area
     - 1561
     - µm²
   * - Power at the SS Liberty corner, 4.0 GHz, one calibration's activity
     - 311
     - µW
   * - Power at the FF Liberty corner, 4.0 GHz, one calibration's activity
     - 489
     - µW
.. end logic table

Calibration
===========

pll_ctrl holds the detector in reset and the clamp at vmid from reset, with band 8 and trim 3. Every step
lasts a fixed number of reference cycles.

At power-up rst_ni must stay low for at least 2 µs after vdd has settled. The loop filter returns to vdd,
so vcp starts at vdd and the clamp brings it to vmid within 1 mV in about 31 ns, but the RC on the fixed
fingers' gate takes 1.46 µs to settle within 1 mV at ss (clamp settling bench standalone at ss,
transistors, on the header's first bias), and the band search counts the ring from the first cycles after
release. A restart by a write of N needs no wait, since the RC has settled by then.

.. list-table::
   :header-rows: 1
   :widths: 28 16 56

   * - Step
     - Reference cycles
     - What happens
   * - band search
     - 4 x (11 + 128)
     - binary search over the 16 bands on 128-cycle counts of div8 (both edges, so 32N at lock) at vmid,
       then one band more where the count shows that the fine range cannot reach the target
   * - count at vlo
     - 68 + 256
     - clamp settling, then one 256-cycle count, doubled
   * - count at vhi
     - 68 + 256
     - the same at vhi; if the two doubled counts do not bracket 128N with 1% of margin, the band moves and the
       bracket is counted again, and cal_fail is set when no band brackets it
   * - trim
     - 118
     - one shift and add a cycle: two divisions, three passes for the curvature correction, the slope and
       goal products, their division and a four-step search. The gain from the two doubled counts, corrected for the
       tuning curve's curvature, sets the trim code whose drawn current brings Icp·KVCO/N nearest its
       target
   * - close
     - about 160
     - clamp released, detector enabled; locked is set once the monitor's sliding count (four samples 32
       cycles apart) lies within 1% of 32N

Lock from reset, calibration included, takes 5.81 µs (1453 reference cycles) at N = 16 at ss (model bench
standalone at ss, model), within the 6 µs stretch aim; the table above gives it at every corner. The two
256-cycle counts take 512 of the 1453 reference cycles. The reset synchroniser adds 2 more after rst_ni
rises, which the model bench does not count (1455 cycles, 5.82 µs).

After lock the monitor renews its 128-cycle count every 32 cycles. A count more than 2% from 32N clears
locked_o and sets lol_o, which stays set until calibration restarts (a reset or a write to NDIV). If no
lock comes within 1024 reference cycles of Close, lol_o is set too, which flags an error present at Close
and a stopped div8. The
logic bench flags a frequency error of 3% within 120 reference cycles and never flags one within 1%
(logic bench, RTL). The loop itself is not disturbed by a flag; the receiver decides whether to restart.

Band and trim stay as calibration set them until the next reset or write to NDIV. The loop's bandwidth and
phase margin hold with band and trim calibrated at the operating temperature. The ring's gain in the held
band moves with temperature, so a die that moves across the temperature range after calibration can leave
them outside 6.5 to 15 MHz and 42°. The benches calibrate and run at one corner's temperature and give no
figure for such a move. A write to NDIV, of the same N or another, calibrates again at the present
temperature, with the detector held in reset until Close.

Phase-spacing monitor
=====================

The monitor tells the receiver how far each of the eight spacings at a lane lies from an eighth of the
period. mon_lane and mon_sel pick lane l and pair k, and one gate makes a pulse from ph k's rising edge at
that lane to ph k+1's, whose mean is vdd·s·f for a spacing s at the output frequency f. A two-pole filter
(400 kΩ and 50 fF, then 200 kΩ and 50 fF) takes the mean to a clocked comparator, which compares it with a
threshold of vdd·(136 + code)/1600 on each rising edge of mon_sample and holds the decision on mon_out. Code 64
is an exact eighth of the period at any frequency, and one code is vdd/1600, which is 0.156 ps at 4.0 GHz and
0.25 ps at 2.5 GHz. The scale follows the supply, since the pulse and the threshold both come from vdd.

A reading follows these steps:

1. Set mon_en, mon_lane and mon_sel, and wait for the filter (the settling after a change of pair below).
2. Pulse mon_zero high for at least 1 ns. The comparator stores its offset with both inputs on the filter.
3. Wait for the level to recover from zero (below), then step mon_code, one comparison for each rising edge
   of mon_sample after the search step's settling, for seven comparisons of a binary search.
4. Take the code at which mon_out changes as the pair's reading. The eight readings of a lane add up to the
   period, so their mean stands for an eighth of the period, and each reading less that mean, times vdd/1600
   divided by vdd·f, is the pair's spacing error. The gate's and comparator's own offsets are common to the
   eight readings and drop out.

Only the two taps that a pair's reading passes differ between readings, so their mismatch sets the accuracy.
With mon_en low the monitor holds every node static, the lane outputs see only its taps' gates, and it draws
leakage alone.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Run, source
   * - Read error, a reading against the lane's own spacing, largest over 16 seeds, one lane a seed
     - 0.255 ps (0.273 ps)
     - 0.374 ps (0.415 ps)
     - 0.195 ps (0.198 ps)
     - phases bench, transistors
   * - Reading of a planted late lane output (lane 2, ph3, 6.5 fF), the spacings before and after it
     - +4.53 and -4.30 ps
     - +6.69 and -5.84 ps
     - +2.96 and -2.98 ps
     - phases bench, transistors
   * - Residual after auto-zero, worst of 16 seeds, as spacing at 4.0 GHz
     - 0.176 ps
     - 0.336 ps
     - 0.113 ps
     - monitor bench, transistors
   * - Settling of a search step, 32 codes
     - 0.49 ns (0.68 ns)
     - 0.54 ns (0.77 ns)
     - 0.43 ns (0.58 ns)
     - monitor bench, transistors
   * - Settling after a change of pair, 10 ps to within 0.1 ps
     - 217 ns (218 ns)
     - 311 ns (311 ns)
     - 139 ns (140 ns)
     - monitor bench, transistors
   * - Level back within 0.1 ps after zero, worst seed
     - 18.8 ns (17.3 ns)
     - 11.2 ns (10.0 ns)
     - 28.0 ns (26.5 ns)
     - monitor bench, transistors
   * - Power at 4.0 GHz with mon_en high
     - 160 µW (164 µW)
     - 111 µW (116 µW)
     - 241 µW (245 µW)
     - monitor bench, transistors
   * - Supply current with mon_en low
     - 116 nA (196 nA)
     - 1078 nA (1192 nA)
     - 68 nA (130 nA)
     - monitor bench, transistors (ss from the operating point, tt and ff after 1 ns from rest)

Every figure in the table comes from the sign-off of the clean-clone CI at 045dfba (the same as at 0f27079), with the figure at doubled
wire loads in parentheses where it differs.

The sign-off's own rows (README) hold the read error at 0.5 ps, the planted readings beyond ±2 ps, the residual
at 1 ps, the power at 300 µW and the current with mon_en low at 2 µA, at every corner and both wire scales.

Reading with pll_ctrl
---------------------

pll_ctrl runs these steps. A write of a lane to MONITOR asks for a read, and busy stays set until it ends.
The read starts once calibration has closed the loop and stops when a write of N restarts it, and then
starts again from its first pair once the loop is closed. It waits 117 reference cycles (468 ns) after each
change of pair, twice that after mon_en rises, one cycle of mon_zero and 11 cycles (44 ns) after it, and a
cycle between each code and the rise of mon_sample. Those cover the monitor bench's slowest settling over
every corner and wire scale (311 ns after a change of pair, 28 ns after zero and 0.77 ns a search step, in
the table above) with half again to spare. A lane takes 1374 reference cycles (5.50 µs) from the write to
the fall of mon_en, and four lanes one after another take 21.98 µs (logic bench, RTL, in the README's
results).

Each pair's error is its code less the mean of the lane's eight codes, kept in T/6400 of the period T, which
is 0.039 ps at 4.0 GHz and 0.0625 ps at 2.5 GHz, with a sign bit, saturating at 127 (4.96 ps at 4.0 GHz). A
fraction of the period needs no division by N in the logic. To read pair k, write k to SPACING and read
SPACING eight reference cycles later, once the results have turned to it. A lane is flagged when any of its
errors exceeds THRESHOLD. The reset value of 51 is 1.99 ps at N = 16, and a threshold of x ps at N is
1.6·N·x rounded down (32 for 2 ps at N = 10).

Plots
=====

.. figure:: plots/tuning_curves.png

   Ring tuning curves over the 16 bands at tt (ring bench standalone at 5fddf6e, transistors).

.. figure:: plots/lock_transient.png

   Phase error and vtune after a 40 ps step at tt: the loop bench's settling run (transistor detector, pump,
   bias, clamp and filter, behavioural ring and dividers) against the event-driven model (loop bench at tt
   in the sign-off of the clean-clone CI at 9cf12c0).

.. figure:: plots/pump_transfer.png

   The detector and pump's gain about lock over Icp at trim 3 and vcp = 0.30 V, between ±x about the
   zero-charge offset (pump bench at tt, ss and ff, ``make transfer-plot``, transistors).

.. figure:: plots/phase_noise.png

   Output phase noise by source at ss, an estimate from .noise and the ring's impulse sensitivity function
   (model bench at ss in the sign-off of the clean-clone CI at 9cf12c0, ``make signoff-plots``), on the
   design before the ring's header was held against vdd. Its total is 2.525 ps.

.. figure:: plots/layout.png

   The routed pll_ctrl, metals M1 to M7, axes in µm (``make layout-plot`` on the GDS of ``make flow`` of the
   RTL at 86820b4).

Limitations
===========

- Every figure is pre-layout, on the kit's predictive models. Nothing analog is drawn, so wire loads are
  estimated, and every row is run again with them doubled.
- Random jitter and phase noise are estimates from ngspice .noise and the ring's impulse sensitivity
  function. ngspice has no periodic noise analysis, and its devices are silent in a transient run.
- The loop bench's lock, static phase error and model agreement come from the settling run, whose ring
  and dividers are a behavioural block fitted to the whole IP's free run and the ring bench's curve, and its lock and power from
  ten reference cycles of the whole transistor IP, both at the reset trim. The whole transistor loop,
  which took over 45 minutes of CPU a configuration, is a longer sweep outside CI. Its last record,
  standalone at 2888541, locked at every configuration with a model error of 2.56 to 10.40%, within 4.1
  points of the settling run. It has not run on the header held against vdd.
- Not met on the header held against vdd: the detector and pump's gain about lock reads 1.097 times Icp at
  ff, where calibration now picks trim 1 (model bench, 0.95 to 1.05 asked); the header's bias chain gives
  1.27 ps of the random jitter at ss (estimate, 0.3 ps planned); the supply bench's transistor tone check reads
  1.32 times the model at 100 MHz (within 20% asked, 0.97 at the worst tone); and the model's deck of the
  supply's paths reads 21% under the whole IP at tt (within 5% asked).
- Not met: the pump's dummy node sits within 3 mV of vcp at every reference edge at tt and ss, but up to
  7.2 mV from it at later edges of the whole IP at ff where fb leads (3 mV planned). The detector and
  pump's gain about lock lies within 5% of Icp at 25 of the pump bench's 27 points, and reaches 1.12 times
  Icp at code 15 and vhi at ss and 1.053 times at code 0 and vlo at tt.
- pll_ctrl is routed but not checked by a DRC deck beyond the router's own, nor by LVS, which the flow
  does not run as installed. Its power is at the kit's SS and FF Liberty corners, which the flow times, and
  not at 0.7 V and tt.
- Every open item, with its reason, is listed in signoff/pending.
