.. ---------------------------------------------------------------------------
.. datasheet.rst -- reference buffer datasheet
.. ---------------------------------------------------------------------------

==================
refbuf datasheet
==================

Duty-cycled ADC reference buffer with offset calibration on wake, SKY130, 1.8 V.

1. Description
==============

refbuf buffers a bridge-excitation reference tap of 0.3 to 0.75 V, taken
through a 10 kOhm source, into the sampling network of a SAR ADC (4 to
6 pF behind the sampling switch). It sleeps between conversions. On every
rising edge of EN it restarts its bias, nulls its own offset with a 6-bit
successive-approximation trim and settles, then raises READY. Enable to
ready is 3.55 us at the slowest corner against a 5 us limit, and 4.05 us in
the second load range (8 to 12 pF), which the RANGE pin selects.

The amplifier is a two-stage Miller design. Its nulling resistor Rc is a
res_high_po resistor, and the second stage is biased by a constant-gm beta
multiplier whose RB is the same resistor at the same drawn width, so gm5
follows 1/Rc and the compensation zero holds its place over process and
temperature (refbuf compensation and tracking, section 2). The input pair is
pfet_01v8_lvt with its n-well on VDDA, and Cc is cap_mim_m3_1.

During calibration the amplifier runs open loop with both inputs on VIN. A
6-bit binary current DAC steers current between the two load nodes of the
first stage, and a StrongARM latch compares the output-stage tap VO with VIN.
The sequencer, written in SystemVerilog, runs the search at three clock
cycles a bit.

2. Block diagram
================

The signal path and the switches are shown below, with the level of the
control line at which each switch is closed.

::

   VIN ──┬────────────────────────────────► INP   refbuf_ota: M1/M2 pfet_01v8_lvt (n-well on VDDA), NMOS mirror
         ├─ sw_cal (CS=1) ──┐                     v1 ── M5 ── v2 ── sw_out (CAL=0) ──► VOUT (sampling switch and CL)
         │                  ├─────────────► INN         ├─ Rc ─ Cc ─ sw_cc (CAL=0) to v1
   VOUT ──── sw_fb (FB=1) ──┘                           └─ Cs ── VO (to v2 while RST=1 or CAL=0)
             refbuf_cal                   sw_rst (RST=1): v1 to v2, the output stage closed on itself
                                          TRIMA, TRIMB ◄── refbuf_trim (6 bits, half-step cell, own reference)
   EN ── kit buffer ── ON ──► refbuf_bias: beta multiplier, start-up, OK ── PB ──► M6, DAC reference
                                          PB ── 100 kOhm, 1 pF (bypassed while CAL=1) ──► tail
   refbuf_latch: StrongARM, pfet_01v8_lvt input ◄── VO, Cr (to VO while RST=1) ── CMP
   refbuf_ctrl: EN, OK, CLK, CMP ──► CAL, RST, STROBE, HALF, READY, D[5:0] ──► TRIM5..TRIM0
   CAL ── break-before-make NOR pair ──► FB, CS;  RST AND the CAL line ──► sw_rst, VO and Cr switches

3. Pins
=======

The top level, refbuf_top, has the pins in Table 1. VDDD is a separate
supply so that the current of VDDA can be measured alone. It must equal VDDA
within the operating range.

.. list-table:: Table 1. Pins
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Description
   * - VDDA, VSSA
     - supply
     - Analog supply, 1.62 to 1.98 V
   * - VDDD, VSSD
     - supply
     - Supply of the sequencer, the kit buffers and the control drivers
   * - EN
     - input
     - Enable, asynchronous. Low is sleep and holds the sequencer in reset.
   * - CLK
     - input
     - 10 MHz clock, VDDD levels
   * - RANGE
     - input
     - Load range, VDDD levels. Low for 4 to 6 pF, high for 8 to 12 pF
       behind a sampling switch of twice the width. Followed in sleep and
       frozen when EN rises (section 4.6).
   * - VIN
     - input
     - Reference tap, 0.3 to 0.75 V, 10 kOhm source
   * - VOUT
     - output
     - Buffered reference. Pulled to VSSA in sleep and disconnected from the
       amplifier while CAL is high, when the load holds it.
   * - TRIM0..TRIM5
     - output
     - Trim code, TRIM0 the least significant bit, VDDD levels. During the
       search they carry the trial code, and from READY on the kept code,
       which is held through sleep until the next wake (Table 3).
   * - READY
     - output
     - High once calibration has ended and VOUT has settled. Low in sleep.

4. Operation
============

4.1 Sleep
---------

While EN is low the kit buffer holds ON low. The beta multiplier and the DAC
reference are off, with their bias lines pulled to the off rails, and a
small NMOS pulls VOUT to VSSA. The sequencer is held in reset, so CAL, RST,
STROBE, HALF and READY are low. The trim code of the last calibration stays
on TRIM0..TRIM5, because the code returns to 100000 only after EN rises
(Table 3). The analog supply draws 0.55 uA in sleep
at ff_hot, where leakage is largest. The current of VDDD in sleep is not
measured.

4.2 Wake and calibration
------------------------

A rising edge of EN starts the bias at once through ON. The bias block
raises OK once its core current is established and VDDA is above 1.22 to
1.45 V (ff_hot to ss_cold, extracted block without mismatch, block run),
with a spread of 14 to 15 mV (one sigma) over mismatch (section 4.5). In a
wake of the bias block alone (extracted, block run), OK rises 0.07 to
0.22 us after ON, when the core current has reached 99 to 116% of its
final value. The sequencer leaves reset two clock
cycles after EN and OK are both high and then runs the phases of Table 2.

.. list-table:: Table 2. Wake sequence at 10 MHz
   :header-rows: 1
   :widths: 52 12 14 22

   * - Phase
     - Cycles
     - Time (us)
     - Outputs
   * - Reset release through two flip-flops
     - 2
     - 0.2
     -
   * - Amplifier settling, loop closed
     - 5
     - 0.5
     -
   * - Calibration entry
     - 1
     - 0.1
     - CAL, HALF, RST high, code 100000
   * - Search, most significant bit first, range 0 (range 1)
     - 18 (23)
     - 1.8 (2.3)
     - RST, STROBE, D[5:0]
   * - Recovery, loop closed and VOUT reconnected
     - 8
     - 0.8
     - CAL, HALF low
   * - Total from OK to READY, range 0 (range 1)
     - 34 (39)
     - 3.4 (3.9)
     - READY high

Each bit takes three cycles in range 0 and four in range 1. In the first,
the trial code is applied while RST closes the output stage on itself (v1
to v2) and ties VO and the latch's reference capacitor to v2. Range 1 holds
RST for a second cycle. RST rises with CAL at entry, so the first trial is
reset for two cycles in both ranges. In the second cycle, the first stage
integrates the residual offset and v2 moves. STROBE is asserted for the
third, and the latch compares VO with the reference capacitor, which holds
v2's reset level. The bit is kept or cleared from CMP at the next edge. The half-step cell is steered one way while HALF is high and the
other way afterwards, so the kept code rounds to the nearest step. VOUT
keeps its closed-loop level through the search, so after CAL falls it moves
only by the change in offset.

The trim pins read as in Table 3 in each phase.

.. list-table:: Table 3. Trim pins TRIM5..TRIM0
   :header-rows: 1
   :widths: 60 40

   * - Phase
     - TRIM5..TRIM0
   * - After a power-up with EN low, before EN first rises
     - undefined
   * - From the first clock edge after EN rises through the bias start, the
       reset release, the settling phase and the power-up hold
     - 100000
   * - Search
     - the trial codes
   * - Recovery, READY and the sleep that follows
     - the code of the last calibration

The logic cannot tell a power-up with EN low from sleep, so nothing sets the
code until EN first rises. In the ngspice testbenches that unknown code reads
000000, because d_cosim starts its outputs at 0. If EN falls during a
calibration, CAL, RST, STROBE, HALF and READY are cleared at once, and the
pins keep the trial code at which the search stopped until the next wake.
READY low marks that code as incomplete.

Enable to ready was 3.45 us at ff_hot and at tt and 3.55 us at ss_cold
(Table 7). Figure 3 shows a wake at ss_cold.

4.3 Reference tap during a wake
-------------------------------

The calibration never ties a capacitor of its own to VIN or INN. The
latch's inputs are VO and a reference capacitor, both reset to v2, and sw_cal
and sw_fb switch through a break-before-make pair with dummy devices. The
tail of the input pair takes PB through a 100 kOhm filter, bypassed while CAL
is high, so at each wake the pair draws its channel charge from the tap over
about 0.3 us. What remains at VIN are the switch edges of the entry and the
exit of calibration, each a pulse of a few nanoseconds. VIN keeps the
block's own capacitance, and nothing is added at the pin to hide them.
Table 8 gives the largest deviation from EN to READY (vin_kick), and
Figure 4 shows VIN during a wake. A wake cut short by EN in the third trial
and the wake after it stay within 15.4 mV at every corner. At sleep entry
the bias releases M6 before the filtered tail, and VIN moves by 11.9 mV at
ss_cold, 23.2 mV at tt and 34.5 mV at ff_hot for a few nanoseconds after EN
falls (`make tap_events` and the same deck at tt and ff_hot, block runs of
commit 972434e, extracted).

4.4 Active
----------

While READY is high the amplifier is closed in unity gain through sw_fb and
drives VOUT through sw_out, with the kept code on the DAC. No calibration
runs until the next rising edge of EN. The supply current of VDDA is
230 uA at tt.

4.5 Power-up with EN high
-------------------------

If EN is high while the supplies ramp, OK stays low until VDDA passes 1.22
to 1.45 V, below the operating range. Over 50 mismatch samples at each
corner of a 100 us ramp, the level has a sigma of 14.0 to 15.3 mV and its
mean plus three sigma is 1.488 V at worst (ss_cold), against 1.62 V (row
ok_level). OK rises with the core at 87.1% or more of its current at
1.62 V, past the knee of its start-up (row ok_current). Both rows are in
Table 11. When EN is high and OK low for 16 or more clock cycles, the sequencer marks
a power-up and, after its settling phase, waits a further 300 cycles (30 us)
before calibration, so that on a ramp of up to 100 us the code is
searched near the ramp's end. CLK must therefore run during the ramp. A wake never arms the
hold, because OK rises within a few cycles of EN, and the mark is cleared
only while EN is low. The startup testbench ramps VDDA and VDDD in 1 us and
100 us with EN high and then wakes the buffer three times. READY never rose
before VDDA was in range, and the bias and DAC-reference currents were at
least 97.25% of their operating values at every search and every READY
(Table 7). A shorter testbench wakes the bias, the trim DAC and
the amplifier three times, from sleep and after 1 us and 0.2 us of sleep,
and the DAC-reference current 0.8 us after each EN edge was at least 99.88%
of its operating value (row dacref_wake).

4.6 Load ranges
---------------

RANGE selects the load at each wake. Range 0 is the specified 4 to 6 pF
behind the sampling switch. Range 1 is 8 to 12 pF behind a switch of twice
the width (nfet_01v8 W = 8 um beside pfet_01v8_lvt W = 16 um), the array of
a SAR with one more bit at the same conversion rate, with the same 0.2 pF of
wire. In range 1 sixteen more M5 units and sixteen more M6 units join the
output stage, which doubles gm5 and the stage current. Their gates are
switched onto v1 and PB by transmission gates, and pulled to VSSA and VDDA
in range 0 and in sleep whatever RANGE holds. The first stage, Cc and Rc
are the same in both ranges (refbuf compensation and tracking, section 4).

The sequencer's RNG output follows RANGE while EN is low and freezes when
EN rises, so the output stage is set before ON starts the bias. RNG passes
a kit NAND gate with ON, so the extra gates are off in sleep. A change of
RANGE while EN is high takes effect at the next wake. After a supply ramp
with EN high, RNG follows RANGE from the moment the power-up hold is armed
until OK rises. Each wake calibrates in its own range, with the extra units
on through the search, so a change of range between two wakes needs no
other action. In range 1 the sequencer holds each trial's reset for two
clock cycles instead of one, because the doubled output stage needs the
second cycle to leave the previous trial's rail, so a range-1 wake takes
0.5 us longer. Table 9 gives the range-1 rows.

5. Operating conditions
=======================

The buffer is specified over the conditions in Table 4.

.. list-table:: Table 4. Operating conditions
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Range
   * - VDDA, VDDD
     - 1.62 to 1.98 V, VDDD equal to VDDA
   * - Junction temperature
     - -40 to 125 C
   * - VIN
     - 0.3 to 0.75 V, from a 10 kOhm source
   * - Load
     - 4 to 6 pF behind the sampling switch (nfet_01v8 W = 4 um,
       L = 0.15 um beside pfet_01v8_lvt W = 8 um, L = 0.35 um), plus
       0.2 pF of wire at VOUT
   * - CLK
     - 10 MHz
   * - Supply ramp with EN high
     - 1 us and 100 us simulated

The figures in section 6 were simulated at the corners of Table 5 that
each row names. The corners that cross these (ss at 125 C, ff at -40 C and 1.62 V, and tt
with the resistors and capacitors high and low) were run once outside CI on
the circuits of commit a5be085 and met every row that their benches feed
(refbuf crossings, section 2). The noise bench was not among those
benches, and section 6.5 gives its figure at ss, 1.62 V and 125 C.

.. list-table:: Table 5. Sign-off corners
   :header-rows: 1

   * - Corner
     - Process
     - VDDA, VDDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_hot
     - ff
     - 1.98
     - 125
     - low

6. Electrical characteristics
=============================

6.1 Sources and runs
--------------------

Each figure below is the worst over every corner and condition that its row
names, and states where it was met and from which netlist. The figures come
from the CI run of commit 4b6c966, which ran `signoff run` on every
configuration in signoff/ at the corners of Table 5. Table 6 defines the
sources.

.. list-table:: Table 6. Sources of the figures
   :header-rows: 1
   :widths: 18 82

   * - Source
     - Netlist
   * - extracted
     - refbuf_ota and refbuf_bias from their extracted layouts (capacitance
       only). refbuf_cal, refbuf_trim, refbuf_latch and the kit logic cells
       from their schematics, with estimated wire loads. The sequencer runs
       in Icarus through d_cosim where the testbench holds the whole circuit.
   * - extracted, alone
     - The drawn block alone, from its extracted layout, in its own
       configuration of kind analog
   * - schematic
     - Every block from its schematic, with junction areas and estimated wire
       loads
   * - model
     - The Python model, with its parameters from simulations at the same
       corner
   * - drawn layout
     - The GDS written by the layout scripts, as DRC and LVS read it
   * - RTL
     - The sequencer's SystemVerilog in Icarus
   * - routed
     - The sequencer after the OpenROAD flow on sky130hd

The sign-off's own table labels every row of the main configuration "on the
schematic", because that configuration holds schematic cells. Its notes list
refbuf_ota and refbuf_bias as extracted, which is what "extracted" means in
the tables below.

6.2 Specification rows
----------------------

Table 7 gives every row of the specification. A row is met at every corner
that it names, and the worst figure is given with the place where it
occurred. Mismatch rows use fixed seeds.

.. list-table:: Table 7. Specification rows
   :header-rows: 1
   :widths: 13 27 11 11 20 10 8

   * - Row
     - Parameter and conditions
     - Limit
     - Worst
     - At
     - Source
     - Run
   * - pm
     - Phase margin, 4 and 6 pF, sampling switch closed, VIN 0.3 and 0.75 V
     - at least 55 deg
     - 70.54 deg
     - ff_hot, 6 pF, VIN 0.3 V
     - extracted
     - CI 4b6c966
   * - pm_unloaded
     - Phase margin, sampling switch open, VIN 0.3 and 0.75 V
     - at least 45 deg
     - 90.84 deg
     - ff_hot, sampling switch open, VIN 0.75 V
     - extracted
     - CI 4b6c966
   * - ugb
     - Unity-gain bandwidth, 6 pF, VIN 0.3 and 0.75 V
     - at least 8 MHz
     - 9.821 MHz
     - ss_cold, 6 pF, VIN 0.75 V
     - extracted
     - CI 4b6c966
   * - wake_time
     - Enable to ready, 4 and 6 pF, VIN 0.3 and 0.75 V, whole circuit
     - at most 5 us
     - 3.552 us
     - ss_cold, 4 pF, VIN 0.3 V
     - extracted
     - CI 4b6c966
   * - wake_settled
     - Output error when READY rises, against the value 1 us later
     - at most 0.1 %
     - 5.8e-06 %
     - ss_cold, 4 pF, VIN 0.3 V
     - extracted
     - CI 4b6c966
   * - function_typ
     - Offset after the transistor wake at tt, 4 mismatch samples at each
       VIN
     - at most 1.5 mV
     - 0.217 mV
     - tt, VIN 0.75 V, sample 2
     - extracted
     - CI 4b6c966
   * - offset_wake
     - Offset after the transistor wake, 4 mismatch samples at each corner
       and VIN
     - at most 1.5 mV
     - 0.217 mV
     - tt, VIN 0.75 V, sample 2
     - extracted
     - CI 4b6c966
   * - offset_model
     - Offset after calibration, 99.7% of 1000 model dies, VIN 0.3 and
       0.75 V (figure model.offset_p997_mv)
     - at most 1.5 mV
     - 0.415 mV
     - ff_hot
     - model
     - CI 4b6c966
   * - offset_pretrim
     - Offset before trim, one sigma of 30 mismatch samples, tt (stretch)
     - no limit
     - 2.117 mV
     - tt
     - extracted
     - CI 4b6c966
   * - settle_agree
     - 0.1% settling time of a 0.3 to 0.75 V step into 6 pF, model against
       transistors (figure model.settle_err_pct)
     - at most 15 %
     - 10.11 %
     - ff_hot
     - model
     - CI 4b6c966
   * - trim_range
     - Trim range from code 32, smaller side, VIN 0.3 and 0.75 V
     - at least 9 mV
     - 10.45 mV
     - ss_cold, VIN 0.3 V
     - extracted
     - CI 4b6c966
   * - trim_lsb
     - Trim step, full span over 63, VIN 0.3 and 0.75 V
     - at most 0.45 mV
     - 0.389 mV
     - ss_cold, VIN 0.75 V
     - extracted
     - CI 4b6c966
   * - iactive
     - Active supply current of VDDA, tt, 6 pF
     - at most 500 uA
     - 230.1 uA
     - tt, 6 pF, VIN 0.3 V
     - extracted
     - CI 4b6c966
   * - ipd
     - Power-down current of VDDA, ff_hot
     - at most 3 uA
     - 0.550 uA
     - ff_hot
     - extracted
     - CI 4b6c966
   * - startup
     - Bias and DAC-reference current after 1 us and 100 us supply ramps
       and after each wake, against their operating values
     - at least 95 %
     - 97.25 %
     - ff_hot, 100 us ramp
     - extracted
     - CI 4b6c966
   * - noise
     - Input-referred noise at 100 kHz, .noise in unity gain (stretch),
       worst over the corners of Table 5. At ss, 1.62 V and 125 C it is
       above the aim (section 6.5).
     - at most 30 nV/rtHz
     - 26.59 nV/rtHz
     - ff_hot
     - extracted
     - CI 4b6c966
   * - logic_bench
     - Self-checking sequencer testbench, failures
     - at most 0
     - 0
     - no corner
     - RTL
     - CI 4b6c966
   * - logic_reset
     - Reset test in Icarus, unknown outputs
     - at most 0
     - 0
     - no corner
     - RTL
     - CI 4b6c966
   * - flow_violations
     - Routed sequencer, DRC and routing violations
     - at most 0
     - 0
     - no corner
     - routed
     - CI 4b6c966
   * - flow_setup
     - Worst setup slack, slow and fast, 5% derate
     - at least 0 ns
     - 45.89 ns
     - slow
     - routed
     - CI 4b6c966
   * - flow_hold
     - Worst hold slack, slow and fast, 5% derate
     - at least 0 ns
     - 0.0885 ns
     - fast
     - routed
     - CI 4b6c966

The noise figure is an estimate. ngspice's devices are silent in transient,
so the noise of the buffer is taken from a .noise analysis of the amplifier
in unity gain with a noiseless 10 kOhm source, and not from the clocked
circuit.

6.3 Project rows
----------------

The rows in Table 8 are the project's own. They hold the calibration path,
the loop gain and the power-up behaviour to the levels that the
specification's rows depend on.

.. list-table:: Table 8. Project rows
   :header-rows: 1
   :widths: 14 28 11 10 19 10 8

   * - Row
     - Parameter and conditions
     - Limit
     - Worst
     - At
     - Source
     - Run
   * - decide
     - Smallest residual decided correctly, calibration path, VIN 0.3 and
       0.75 V
     - at most 0.15 mV
     - 0.109 mV
     - ff_hot, VIN 0.75 V
     - extracted
     - CI 4b6c966
   * - decide_spread
     - As decide, 3-sigma figure over 10 mismatch samples at tt
     - at most 0.15 mV
     - **0.235 mV, not met**
     - tt, VIN 0.75 V
     - extracted
     - CI 4b6c966
   * - vin_kick
     - Largest deviation of VIN from its settled level, EN rising to READY,
       4 and 6 pF, VIN 0.3 and 0.75 V, 10 kOhm source (Figure 4)
     - at most 50 mV
     - 15.27 mV
     - ff_hot, 6 pF, VIN 0.3 V
     - extracted
     - CI 4b6c966
   * - vin_kick_stretch
     - The same, aim (stretch)
     - at most 20 mV
     - 15.27 mV
     - ff_hot, 6 pF, VIN 0.3 V
     - extracted
     - CI 4b6c966
   * - loop_gain
     - DC loop gain in unity gain, VIN 0.3 and 0.75 V
     - at least 60 dB
     - 64.64 dB
     - ff_hot, 6 pF, VIN 0.3 V
     - extracted
     - CI 4b6c966
   * - offset_forced
     - Offset after a wake with about 8 mV of forced pre-trim offset, either
       sign, VIN 0.3 and 0.75 V
     - at most 1.5 mV
     - 0.228 mV
     - tt, +1.07 uA, VIN 0.3 V
     - extracted
     - CI 4b6c966
   * - ready_early
     - READY rising before VDDA is in range, 1 us and 100 us ramps with EN
       high, VIN 0.3 V
     - at most 0
     - 0
     - every corner and ramp
     - extracted
     - CI 4b6c966
   * - ready_early_high
     - The same, VIN 0.75 V
     - at most 0
     - 0
     - every corner and ramp
     - extracted
     - CI 4b6c966
   * - startup_offset
     - Offset after each READY of the supply-ramp run, VIN 0.3 V
     - at most 1.5 mV
     - 0.106 mV
     - ss_cold, 1 us ramp
     - extracted
     - CI 4b6c966
   * - startup_offset_high
     - The same, VIN 0.75 V
     - at most 1.5 mV
     - 0.0689 mV
     - ss_cold, 1 us ramp, VIN 0.75 V
     - extracted
     - CI 4b6c966
   * - dacref_wake
     - DAC-reference current 0.8 us after EN rises, three wakes (from sleep,
       after 1 us and after 0.2 us of sleep), against its operating value
     - at least 95 %
     - 99.88 %
     - ss_cold
     - extracted
     - CI 4b6c966
   * - offset_pretrim_cold
     - Offset before trim, one sigma of 30 samples, ss_cold (stretch)
     - no limit
     - 2.113 mV
     - ss_cold
     - extracted
     - CI 4b6c966
   * - offset_pretrim_hot
     - Offset before trim, one sigma of 30 samples, ff_hot (stretch)
     - no limit
     - 2.087 mV
     - ff_hot
     - extracted
     - CI 4b6c966
   * - trim_step_error
     - Worst single trim step against the mean step, 30 samples at tt
       (stretch)
     - at most 0.25 mV
     - 0.157 mV
     - tt, sample 5
     - extracted
     - CI 4b6c966

6.4 Range-1 rows
----------------

The rows in Table 9 are the project's own and hold range 1, 8 to 12 pF
behind the sampling switch of twice the width, to the levels of range 0.
Each is run with RANGE high, and the range-change rows run two wakes with
RANGE changed in the sleep between them, in both directions.

.. list-table:: Table 9. Range-1 rows
   :header-rows: 1
   :widths: 14 28 11 10 19 10 8

   * - Row
     - Parameter and conditions
     - Limit
     - Worst
     - At
     - Source
     - Run
   * - pm_range1
     - Phase margin, 8 and 12 pF, sampling switch closed, VIN 0.3 and 0.75 V
     - at least 55 deg
     - 66.6 deg
     - ff_hot cload=1.2e-11 range=1 vin=0.75
     - extracted
     - CI 4b6c966
   * - pm_unloaded_range1
     - Phase margin, sampling switch open
     - at least 45 deg
     - 91.6 deg
     - ff_hot range=1 track=0 vin=0.75
     - extracted
     - CI 4b6c966
   * - ugb_range1
     - Unity-gain bandwidth, 12 pF
     - at least 8 MHz
     - 8.834 MHz
     - ss_cold cload=1.2e-11 range=1 vin=0.75
     - extracted
     - CI 4b6c966
   * - loop_gain_range1
     - DC loop gain, unity gain, 12 pF
     - at least 60 dB
     - 64.65 dB
     - ff_hot cload=1.2e-11 range=1 vin=0.3
     - extracted
     - CI 4b6c966
   * - wake_time_range1
     - Enable to ready, 8 and 12 pF
     - at most 5 us
     - 4.052 us
     - ss_cold cload=8e-12 range=1 vin=0.3
     - extracted
     - CI 4b6c966
   * - wake_settled_range1
     - Output error when READY rises, 8 and 12 pF
     - at most 0.1 %
     - 2e-05 %
     - ss_cold cload=8e-12 range=1 vin=0.3
     - extracted
     - CI 4b6c966
   * - offset_wake_range1
     - Offset after the transistor wake, 12 pF, 2 mismatch samples
     - at most 1.5 mV
     - 0.2073 mV
     - tt cload=1.2e-11 range=1 vin=0.75 sample 2
     - extracted
     - CI 4b6c966
   * - decide_range1
     - Smallest residual decided correctly, calibration path, 12 pF
     - at most 0.15 mV
     - 0.1219 mV
     - ff_hot cload=1.2e-11 range=1 vin=0.75
     - extracted
     - CI 4b6c966
   * - iactive_range1
     - Active supply current, 12 pF, tt
     - at most 500 uA
     - 391.4 uA
     - tt cload=1.2e-11 range=1 vin=0.3
     - extracted
     - CI 4b6c966
   * - ipd_range1
     - Power-down current of the analog supply, RANGE high, ff_hot
     - at most 3 uA
     - 0.5502 uA
     - ff_hot range=1
     - extracted
     - CI 4b6c966
   * - vin_kick_range1
     - Largest deviation of the reference tap from EN to READY
     - at most 50 mV
     - 16.34 mV
     - ff_hot cload=8e-12 range=1 vin=0.75
     - extracted
     - CI 4b6c966
   * - vin_kick_range1_stretch
     - As vin_kick_range1, aim (stretch)
     - at most 20 mV
     - 16.34 mV
     - ff_hot cload=8e-12 range=1 vin=0.75
     - extracted
     - CI 4b6c966
   * - settle_agree_range1
     - Settling time into 12 pF, model against transistors
     - at most 15 %
     - 33.02 %
     - ff_hot cload=1.2e-11 range=1
     - model
     - CI 4b6c966
   * - range_change_time
     - Enable to ready of the wake after RANGE changed in sleep, 0 to 1 and 1 to 0, ss_cold and ff_hot
     - at most 5 us
     - 4.052 us
     - ss_cold first_range=0
     - extracted
     - CI 4b6c966
   * - range_change_settled
     - Output error when READY rises, wake after a change of RANGE
     - at most 0.1 %
     - 2.01e-05 %
     - ss_cold first_range=0
     - extracted
     - CI 4b6c966
   * - range_change_offset
     - Offset after the wake that follows a change of RANGE
     - at most 1.5 mV
     - 0.1056 mV
     - ss_cold first_range=0
     - extracted
     - CI 4b6c966
   * - range_change_kick
     - Largest deviation of the reference tap over both wakes of a change of RANGE
     - at most 50 mV
     - 15.31 mV
     - ff_hot first_range=0
     - extracted
     - CI 4b6c966

6.5 Unmet and stretch rows
--------------------------

decide_spread is not met. Its 3-sigma figure is 0.235 mV at VIN 0.75 V and
0.171 mV at VIN 0.3 V against 0.15 mV, after three recorded attempts (refbuf
design failures, sections 8.3 and 12.2). It stands on the list of open items
with this figure. The same decision without mismatch (decide) is met at
every corner, and the transistor wake, whose offset includes each die's own
decision, stays within 0.23 mV at every corner with and without forced
pre-trim offset.

settle_agree_range1 is not met either. The model's settling time into
12 pF differs from that of the transistors by 33.02 % at worst (ff_hot)
against 15 %, and by 17.64 to 33.02 % over the three corners, after three
recorded attempts (refbuf design failures, section 13.4). It stands on the
list of open items with this figure.

The stretch rows are printed and gate nothing. The tap disturbance
(vin_kick_stretch, 15.27 mV at worst) is within its 20 mV aim. The
pre-trim sigma (2.09 to 2.12 mV) is 4 to 6% above the 2 mV of the offset
budget on these samples, and Table 10 holds it against the trim range at
each corner.
The noise (26.59 nV/rtHz, the worst over the corners of Table 5) and the
single-step error of the DAC (0.157 mV at worst) are within their stretch
limits. The noise estimate does not hold its aim over the whole of Table 4.
At ss, 1.62 V and 125 C with the resistors and capacitors high it is
30.14 nV/rtHz at VIN 0.3 V and 31.97 nV/rtHz at VIN 0.75 V, above
30 nV/rtHz (`signoff sim signoff/extra/crossings.toml noise --corner
ss_hot`, extracted amplifier, block run on commit 47b0dd3).

.. list-table:: Table 10. Pre-trim spread against the trim range
   :header-rows: 1

   * - Corner
     - Pre-trim sigma (mV)
     - Smaller trim range (mV)
     - Range over sigma
   * - tt
     - 2.117
     - 11.010
     - 5.20
   * - ss_cold
     - 2.113
     - 10.454
     - 4.95
   * - ff_hot
     - 2.087
     - 11.381
     - 5.45

A sigma from 30 samples carries about 13% of sampling error. These are
other dies than those of the runs of commits fdc1247 (2.49 to 2.55 mV) and
4cd266e (1.99 to 2.01 mV), because every device added to the netlist ahead
of the amplifier, most recently in the OK sense of refbuf_bias, moves the
later mismatch draws.

6.6 Drawn blocks
----------------

refbuf_ota and refbuf_bias each have a configuration of kind analog, which
runs DRC, LVS and capacitance extraction and simulates the extracted block.
Table 11 gives their rows and checks from the CI run of commit 4b6c966.
Density and antenna rules were not run.

.. list-table:: Table 11. Drawn blocks
   :header-rows: 1
   :widths: 14 30 14 14 14 14

   * - Row or check
     - Parameter
     - Limit
     - Worst
     - At
     - Source
   * - ota_gain
     - Open-loop DC gain of refbuf_ota with refbuf_bias, CAL low, VIN 0.3
       and 0.75 V
     - at least 60 dB
     - 64.80 dB
     - ff_hot, VIN 0.3 V
     - extracted, alone
   * - bias_start
     - Core current of refbuf_bias 1 us after ON, against its operating
       point, amplifier load on PB
     - 95 to 105 %
     - 99.81 %
     - tt
     - extracted, alone
   * - ok_level
     - VDDA at which OK rises on a 100 us ramp with EN high, mean plus
       three sigma of 50 mismatch samples
     - at most 1.62 V
     - 1.488 V
     - ss_cold
     - extracted, alone
   * - ok_current
     - Core current where OK rises on that ramp, against its value at
       1.62 V, every sample
     - at least 85 %
     - 87.15 %
     - ff_hot, sample 45
     - extracted, alone
   * - DRC
     - KLayout deck and Magic full rules, both blocks
     - 0 errors
     - 0 errors
     -
     - drawn layout
   * - LVS
     - refbuf_ota (108 devices, 17 ports), refbuf_bias (30 devices, 6 ports)
     - match
     - match
     -
     - drawn layout
   * - Area
     - refbuf_ota, refbuf_bias
     - no limit
     - 8179.1 um2, 6291.0 um2
     -
     - drawn layout
   * - Wiring
     - Extracted wiring capacitance, refbuf_ota, refbuf_bias
     - no limit
     - 781.5 fF, 452.7 fF
     -
     - extracted

6.7 Device figures
------------------

The figures in Table 12 probe devices by their schematic names, which
extraction renumbers, so they come from the configuration refbuf_devices,
where every block is schematic, in the CI run of commit 4b6c966. All but
ugb_hand are stretch rows.

.. list-table:: Table 12. Device figures, schematic
   :header-rows: 1
   :widths: 16 36 14 12 22

   * - Row
     - Parameter
     - Limit
     - Figure
     - Least to greatest
   * - ugb_hand
     - Unity-gain frequency over gm1/(2 pi Cc), tt, VIN 0.3 V
     - 0.9 to 1.1
     - 1.014
     - tt only
   * - core_current
     - Beta-multiplier core current I_B
     - no limit
     - 9.86 uA at tt
     - 6.48 to 15.31 uA
   * - core_gm_rb
     - gm times RB of the beta-multiplier core
     - no limit
     - 1.055 at tt
     - 0.973 to 1.103
   * - gm5_rc
     - gm5 times Rc, the tracking of the nulling resistor
     - no limit
     - 14.58 at tt
     - 13.41 to 14.58
   * - third_pole
     - Third pole of the Rc-Cc branch, 6 pF
     - no limit
     - 66.7 MHz at tt
     - 56.6 to 80.2 MHz
   * - noise_mirror
     - Mirror share of the input noise at 100 kHz
     - no limit
     - 18.25 nV/rtHz at tt
     - 16.41 to 20.29 nV/rtHz

7. Typical characteristics
==========================

The figures below are drawn by `make plots` from the folder that `signoff
run signoff/refbuf.toml` leaves. Each plot reads the run of its row's worst
figure. Figures 1 to 5 are drawn only if the plot's own reading of the run's
files gives the figure in that run's table. All six were drawn from the CI
run of commit 4b6c966.

.. figure:: loop_gain.png

   Figure 1. Loop gain and phase in unity gain at ff_hot, 6 pF, VIN 0.3 V,
   the corner of the lowest phase margin (70.5 degrees). Source: extracted.

.. figure:: loop_gain_range1.png

   Figure 2. Loop gain and phase in unity gain in range 1 at ff_hot, 12 pF,
   VIN 0.75 V, the lowest phase margin of range 1 (66.6 degrees). Source:
   extracted.

.. figure:: wake.png

   Figure 3. Wake from sleep at ss_cold, 4 pF, VIN 0.3 V, the corner of the
   longest enable to ready, without mismatch. The lower plot shows VOUT - VIN
   from 1 us before READY against the offset limit. Source: extracted, with
   the sequencer in Icarus.

.. figure:: tap.png

   Figure 4. VIN against its settled level during a wake at ff_hot, 6 pF,
   VIN 0.3 V, the run of the largest deviation (15.27 mV, at the calibration
   exit 2.65 us after EN), without mismatch. The dashed lines are the
   vin_kick limit and its stretch aim. Source: extracted, with the sequencer
   in Icarus.

.. figure:: trim_transfer.png

   Figure 5. Closed-loop offset against trim code at VIN 0.3 V at the three
   corners, without mismatch. ss_cold has the smallest range from code 32.
   Source: extracted.

.. figure:: offset_model.png

   Figure 6. Offset after calibration of the model's 1000 dies at each
   input, at ff_hot, the corner of the largest 99.7% figure (0.415 mV).
   Source: model.

8. Layout
=========

refbuf_ota and refbuf_bias are drawn by klayout.db scripts from single
devices made by Magic's sky130 generators. The input pair is common-centroid
with dummies. The mirror and the M5 units share one array of the core's 8/1
unit, with the mirror common-centroid across it, and the tail and M6 units
share one row. The range-1 units stand in the same array and row, eight on
each side, so every group keeps its centroid at the centre, and their six
gate switches stand in the switch rows. Rc and RB are the same res_high_po
generator at 1.41 um, in one orientation. The tail's 100 kOhm filter is res_high_po at 0.35 um in ten
straight segments beside the load row, with its PMOS gate capacitor and the
bypass switch. refbuf_cal, refbuf_trim and refbuf_latch are not drawn yet.

.. figure:: layout_refbuf_ota.png

   Figure 7. refbuf_ota as drawn (from `make layout`, picture from `make
   snapshots`). Source: drawn layout.

.. figure:: layout_refbuf_bias.png

   Figure 8. refbuf_bias as drawn. Source: drawn layout.
