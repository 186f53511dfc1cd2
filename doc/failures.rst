.. ---------------------------------------------------------------------------
.. failures.rst -- design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==========================
refbuf design failures
==========================

Each entry gives what failed, its cause and the fix. Figures come from
schematic runs with `signoff sim` or from block runs outside the sign-off
configuration, as stated.

1. Bench load
=============

1.1 Sampling-switch PMOS length
-------------------------------

Every deck that included the bench load stopped with "could not find a
valid modelname". The pfet_01v8_lvt of the sampling switch was drawn at
L = 0.15 um, and the kit has no LVT PMOS model below L = 0.35 um. The PMOS
is now W = 8 um, L = 0.35 um, and the NMOS stays at W = 4 um, L = 0.15 um.

2. Trim DAC and its reference
=============================

2.1 CTAT core stuck
-------------------

The first cut of the VGS/R reference had a regular-threshold PMOS mirror
and a start-up kick at full NMOS strength. The follower sat in triode and
the kick never released. The mirror is now pfet_01v8_lvt and the kick is
limited to a share of I_B.

2.2 Kick fed back through itself
--------------------------------

A kick limited by the reference-sum node closed a positive loop through the
CTAT copy. At ss_cold it latched with the unit current 3.5 times too high.
The kick current now comes from a PB mirror into the follower gate, and it
is released when a copy of the core current exceeds a third of its working
value.

2.3 CTAT loop relaxation at wake
--------------------------------

The reference spiked every 450 ns after a wake and decayed to zero, because
the loop's slow node was rctat_hi (about 300 fF of gates) instead of
ctat_b. The copies were moved off rctat_hi, the VGS device was given a low
gm, and about 100 fF of MIM capacitance was placed on ctat_b.

2.4 NMOS units
--------------

NMOS units were tried for a smaller gate line. The ratio of the diode to a
narrow W = 0.5 um unit moved by 70% over the corners. The units went back to
pfet_01v8 W = 1 um, L = 13 um, and the ratio now holds within 4%.

2.5 PTAT mirror did not track I_B
---------------------------------

A PTAT mirror at L = 2 um did not follow I_B from the bias diode at
L = 0.5 um. The PTAT mirror now uses the bias diode's length.

2.6 Gate line slow to settle
----------------------------

The 5 pF gate line of the 65 units needed about 1 us after ON, while the
first trim decision comes about 1.3 us after EN. A boost device now pulls
the line until a replica carries about a third of its final current. A first
boost with its sense node precharged high started late, overshot, and left
2.5 to 3.4% error at the ss corners. The sense node is now precharged low
and the boost is gated by a NOR with ON_B. The unit currents are within
0.62% of their final values 0.5 us after ON at seven corners (block run).

2.7 Larger CTAT mirror
----------------------

Larger CTAT mirror devices, tried for matching, put about 1 pF on ctat_pc,
and at ss_cold the reference was 10.7% off 0.5 us after ON. Only the copy
and the PTAT mirror were kept larger.

3. Latch
========

3.1 Decision within one time step
---------------------------------

With the default time step the StrongARM decided within one step and could
land in the wrong state (VO at 0.05 V against VIN at 0.3 V read as high).
The tail was weakened, the strobe inverter's pull-down slowed, and the
calpath deck first held its step to 0.2 ns. Near the trip point VO is only
millivolts from VIN, below the default reltol at 0.75 V, and fixed steps of
0.2 to 0.7 ns moved the trip point by up to 40 uV; calpath now runs with
reltol 1e-4, trtol 1 and a 1 ns step limit, which agrees within 3 uV with a
fixed step of 0.1 ns or less at tt and ff_hot. Four mismatch samples of the wake at
tt and VIN 0.75 V gave the same codes and offsets with the default step and
with a 0.2 ns step (a run outside the sign-off), so the wake keeps the
default step. Four mismatch samples of the wake at ss_cold and at ff_hot,
VIN 0.75 V, with the nominal and both forced-offset runs, later gave the
same kept codes and offsets with the default step and with a 0.2 ns step
(`--at max_step=2e-10`, drawn amplifier and bias); section 8.4 has the
table.

3.2 Precharge leakage
---------------------

The SR latch's NOR gates at L = 0.15 um leaked 205 nA in precharge at ff_hot.
They are now at L = 0.5 um, which leaks 0.6 nA.

3.3 Kickback
------------

With W = 4 um input devices, INP behind 100 kOhm and 0.3 pF took 28 mV of
kickback at tt. The inputs are now W = 2 um, which halves it.

4. Sequencer and whole-circuit benches
======================================

4.1 Power-up hold too short
---------------------------

With a hold of 150 cycles after a 100 us ramp, the first READY came with
VDDA at 1.63 V and the bias current at 95.0% of its final value, because OK
rises near 1.3 to 1.4 V at tt. The hold is now 300 cycles (30 us).

4.2 Operating point for the start-up reference
----------------------------------------------

The reference currents of the startup bench were first taken from an
operating point. An op after the transient makes the Icarus co-simulation
report mismatched counts, which voids the run, and an op before it leaves
the logic dead for the transient. The deck now holds a second refbuf_bias and
refbuf_trim at the final supply with ON high and node sets on their bias
nodes, and it voids the run if the copy carries less than the running
circuit.

4.3 Start-up run time
---------------------

The 100 us startup run took 326 s of CPU with a pulse clock. A sine into
the clock buffer removes four breakpoints a cycle, and the kit buffer still
gives the logic real edges. The run now takes about 210 s at tt.

4.4 Device bypass
-----------------

.options bypass=1 cut the run time by a third but put a glitch on the
buffered clock at ss_cold. The logic was clocked twice and kept a code with
-5.5 mV of offset. Bypass is not used.

4.5 Trial start with the first amplifier
----------------------------------------

With the first refbuf_ota, VO went to about 1.7 V during RST and had not
fallen past VIN by STROBE, so the kept codes gave 5.2 and 4.2 mV of offset at
tt. The later amplifier cells cleared this.

4.6 Trim code cleared in sleep
------------------------------

The TRIM pins read 100000 in every sleep, although they must carry the code
of the last calibration. D was cleared by the same asynchronous reset as the
sequencer (EN and OK both high). A reset on OK alone would clear it as well,
because the bias detector is off in sleep (280 failures in the sequencer
testbench). D is now a register of its own, cleared only while EN is high and
OK is low, which is the bias start of a wake or a supply ramp. The testbench
went from 364 failures to 0, and the wake, powerdown and startup figures at
tt did not change (runs of branch logic at 4ce5741).

4.7 Unknown comparator in the testbench
---------------------------------------

In Icarus, $isunknown of a concatenation returned 1 for known values, so the
behavioural comparator drove CMP to x and every search ended at 000000. Both
testbenches now test for unknowns with the reduction XOR (^{...} === 1'bx).

4.8 Clock edge stepped over at ss_cold
--------------------------------------

In the supply-ramp run at ss_cold, 100 us ramp and VIN 0.75 V, the third
wake kept code 15 instead of 31 and its READY gave 6.29 mV of offset (CI run
of commit 4565591). The solver had taken a 6 ns step across a slow edge of
the clock buffer, which the bench drove from a sine. The buffer's output
overshot to 1.04 V, fell back through the logic threshold and rose again, so
the logic saw two edges 3.5 ns apart, and the second read CMP before the
latch had decided. Only the timing of the logic's outputs had changed since
the CI run of commit fe87bad, which met the row, so the step sequence moved
onto the edge. The overshoot and its fall back are the ringing of the
trapezoidal rule after a long step, so the bench now integrates with Gear's
method. A clock squared by tanh, tried first, met every ss_cold and tt run
but stopped one ff_hot run with a time reversal in the Icarus link. With Gear
the 18 runs met every row (0.106 mV worst), and a 100 us ramp run now takes
up to about 7 minutes beside eight others, against 4 minutes before and the
5 minutes planned for it.

4.9 Code at calibration entry
-----------------------------

With the code held through sleep (4.6), D returned to 100000 only while the
bias started. After a sleep too short for OK to fall, the code changed at
calibration entry, one cycle before the first trial, while the DAC's gate
line needs the settling phase to recover from a change of code (2.6). D now
returns to 100000 at the first clock edge after EN rises and stays there
until the logic leaves reset, so the DAC sits at mid-code through the bias
start and the settling phase, as it did before the change. The sequencer
testbench checks that the code has stood at 100000 for the whole settling
phase when CAL rises, which the earlier logic missed 28 times. A first
version cleared D asynchronously from EN and the synchroniser. The flow's
hold repair at the fast corner then stopped at its buffer limit with
-0.108 ns left (RSZ-0060, CI run of commit 9d8946f), so the clear is now
synchronous.

5. Bias and amplifier
=====================

5.1 LVT PMOS length in the switches
-----------------------------------

As in 1.1, the PMOS halves of the transmission gates were first drawn at
L = 0.15 um and found no model. They are pfet_01v8_lvt at L = 0.35 um.

5.2 Input pair out of saturation at ff_hot
------------------------------------------

With regular-threshold core, mirror and M5 devices, the mirror's diode
voltage left the pair too little VSD at VIN 0.3 V and ff_hot. The core,
mirror and M5 are now nfet_01v8_lvt units of W/L = 8/1, and RB is 6.6 kOhm.

5.3 M5 near triode
------------------

Smaller M5 units sat near triode at VIN 0.3 V. M5 is now 16 core units of
8/1, and the pair is at L = 2 um.

5.4 OK rose too early
---------------------

The first OK detector rose at a VDDA of 0.92 V, where the amplifier cannot
work. The new detector raises OK at 1.31 V (ff_hot), 1.41 V (tt) and
1.52 V (ss_cold) of VDDA (block run).

5.5 Slow start at ss_cold
-------------------------

The beta multiplier started slowly at ss_cold. A 50 uA pull-down on PB,
released once the core carries current, now starts it.

5.6 Nulling resistor from the plain formula
-------------------------------------------

Rc = (1/gm5)(1 + CL/Cc) gave 1.9 kOhm and 55 degrees at ff_hot, because the
gates of M5 put 0.64 pF on v1. Rc is now 5.6 kOhm, set from the loop
bench.

5.7 Weak switches
-----------------

sw_out and sw_cc were too resistive at VIN 0.75 V and ss_cold. Their NMOS
halves are now LVT devices of 64 and 60 um.

5.8 Larger mirror and replica reset
-----------------------------------

A 16/3 mirror halved the pre-trim spread, but its VGS moved 2 to 25 mV from
that of M5 over the corners and biased the search (2.6 mV of wake offset),
and a reset to a replica of the output stage left v1 6 to 8 mV off. The
mirror is now one core unit a side, and sw_rst shorts v1 to the mirror's
diode node.

5.9 Minimum reset switch
------------------------

A minimum-size sw_rst left v1 5 mV from the diode level after the 100 ns
reset and pinned VO at a rail. It is now W = 2 um.

6. Calibration path decision
============================

The project row decide (decide_mv at most 0.15 mV, half the smallest allowed
step) and attempts to meet it. Each figure comes from the calpath bench on
the schematic with `signoff sim signoff/refbuf.toml calpath`.

6.1 Attempt 1: latch on the amplifier output
--------------------------------------------

With the latch on the output of the second stage, decide_mv was 0.68 mV at
VIN 0.3 V and 0.53 mV at VIN 0.75 V at tt. Cause: the second stage has only
about 34 dB of gain (M5 at L = 1 um, M6 at L = 0.5 um), so with v1 reset to
the mirror's diode level the output sat 0.14 V from VIN at the end of RST
(0.44 V against 0.30 V). The first stage integrates on about 0.75 pF of v1
for about 100 ns, a gain of about 18, which is too little to move v1 the
2.5 mV that the output needs to reach VIN.

6.2 Attempt 2: latch on a tap reset to VIN
------------------------------------------

The output stage now drives an internal node v2, and the latch's input VO
follows v2 through a 0.39 pF capacitor. RST holds VO at INN (VIN during
calibration), so the latch decides on the direction in which v2 moves after
the reset. What remains is the drift of v1 at the reset level, which is the
closed-loop error at the full DC gain. decide_mv is now 0.020 mV at tt
(both inputs, the smallest residual that the bench steps), 0.004 and
0.020 mV at ss_cold, and 0.038 and 0.100 mV at ff_hot (VIN 0.3 and 0.75 V).
The wake's offset at tt fell from 1.01 mV to 0.33 mV at most over four
mismatch samples. The tap swings past the rails by capacitive coupling (-0.12 V to
VDDA + 0.09 V in the calpath runs) once v2 runs to a rail. That forward
biases the switch junctions by at most 0.12 V, far below the level at which
they conduct, and by then the latch input is far from its threshold.

6.3 Tap reset switch at ss_cold
-------------------------------

The project row offset_forced gave 0.77 mV at ss_cold, VIN 0.75 V and
-1.07 uA of force (about 10 mV of pre-trim offset there), against 0.10 mV
without the force: the search kept code 5 where the closed-loop zero lies
between codes 3 and 4. The DAC's gate line was within 0.1 mV of its final
VSG at every STROBE, so the DAC reference was not the cause. A transient of
the last trial showed VO 146 to 156 mV from VIN through the whole of RST:
the first tap reset switch was a regular-threshold pair of minimum size,
and at 1.62 V with VIN 0.75 V its NMOS had 0.87 V of VGS and its PMOS 0.75 V
of VSG, so neither conducted well and VO kept following v2. Why the
calpath bench, whose first trial starts from a rail, did not show it was
not traced. The switch is now an LVT pair of W = 2 um, and the same run
gives 0.006 mV. A first form of the force, drawn from v1 alone, also lowered
the reset level and gave 0.86 mV; the force now takes half from v1 and feeds
half into the mirror's diode node, as the mirror's own mismatch would.
With the new switch, decide_mv is 0.020 mV at tt (both inputs), 0.004 and
0.020 mV at ss_cold and 0.038 and 0.050 mV at ff_hot (VIN 0.3 and 0.75 V),
and the forced wake rows are at most 0.25 mV at all three corners (runs
with `signoff sim`, schematic).

7. Figures outside their budgets
================================

These misses stand in the design as it is; each is listed with its cause.
Figures from block runs were made outside the sign-off configuration.

7.1 Pre-trim spread
-------------------

The mismatch bench gave a pre-trim offset sigma of 3.49 mV over 30 samples
at tt against the architecture's 2 mV budget while the mirror was one core
unit a side. Section 8.1 gives the cause and the fix; the sigma is now
2.38 mV at tt, still above the 2 mV budget but covered at least 4.3 times by
the trim range at every corner. The rows offset_pretrim, offset_pretrim_cold
and offset_pretrim_hot are stretch rows.

7.2 Noise at ff_hot
-------------------

With the one-unit mirror the input noise at 100 kHz was 29.5 nV/rtHz at tt,
of which the mirror gave 24.9, and 33.2 nV/rtHz at ff_hot, above the stretch
row's 30. The mirror of four units a side (8.1) brought it to 24.1 (tt),
22.0 (ss_cold) and 26.6 nV/rtHz (ff_hot), with the mirror's share at 18.2,
16.4 and 20.3 (`signoff sim` of noise and noise_split on the schematic,
commit 777dbb2).

7.3 DAC current
---------------

The trim DAC with its reference drew about 15 uA in a block run against a
12 uA budget; how that splits between the reference, its boost and the units
was not measured. The active current of 224 uA at tt is well within the
500 uA row.

7.4 DAC reference after ON
--------------------------

After the boost releases, the unit current still drifts by about 0.35 mV of
trim-referred offset over about 1 us (block run). The search starts about
1.3 us after EN, so the early bits see most of the final current. The
startup bench reads ib_pct at the first STROBE of each search, and the
project row offset_forced runs the wake with about 8 mV of forced pre-trim
offset, where a late drift would show in the kept code. That row found the fault
in 6.3.

7.5 Sampling switch at ss_cold
------------------------------

The architecture's sampling switch in the bench load is about 6 kOhm at
ss_cold and VIN 0.75 V. It is part of the locked load, not of refbuf, so the
wake rows carry it as it is.

7.6 One short calibration
-------------------------

In one mismatch sample of a wake run on an earlier amplifier,
the calibration ended early with a wrong code. The run was not reproduced
with the same seed and cells, and the cause is not known.

8. Mismatch in the calibration
==============================

8.1 Mirror behind the pre-trim spread
-------------------------------------

A run that shifted the threshold of each amplifier device by 1 mV in turn
(an operating point per device, tt, no mismatch) gave the input-referred
offset per millivolt: 0.25 for each of the eight pair units, 1.22 for each
mirror device, 0.007 for a tail unit and under 0.002 for an M5 or M6 unit.
With the kit's threshold coefficients (5.456 mV·um for nfet_01v8_lvt,
10.89 mV·um for pfet_01v8_lvt) the one-unit mirror gave 3.3 mV and the pair
1.45 mV of the 3.49 mV sigma. The mirror's gm is 1.2 times the pair's, so
its area counts more than the pair's. The mirror is now four core units a
side, two in series by two in parallel, which keeps the core's W/L and
density and quadruples the area. The pre-trim sigma over 30 samples is
2.38 mV (tt), 2.40 mV (ss_cold) and 2.34 mV (ff_hot), the worst phase
margin fell from 76.3 to 71.4 degrees (ff_hot, 6 pF), and the mirror's VGS
no longer needs to match M5's, because sw_rst no longer resets to it (8.2).

8.2 Reset level of the output stage
-----------------------------------

sw_rst shorted v1 to the mirror's diode node, so every trial started with v1
at the diode's VGS, while the level at which M5 carries M6's current differs
from it by the M5/mirror and M6/tail mismatch (about 2 mV, one sigma). The
first stage integrates the residual onto v1 with a gain of about 18 over one
trial, so that difference moved each die's decision by about 0.1 mV (one
sigma) against its closed-loop zero, where the same mismatch is divided by
the first stage's full DC gain. calpath at tt, VIN 0.3 V, with 6 mismatch
samples gave decide_mv of 0.020, 0.049, 0.508, 0.150, 0.050 and 0.020 mV.
sw_rst now closes the output stage on itself (v1 to v2), so each trial
starts at the output stage's own balance point, which is also where the
closed loop puts v1. The same six samples gave 0.020, 0.049, 0.137, 0.100,
0.100 and 0.020 mV (runs with `signoff sim ... --samples 6`, schematic,
the bench's residual steps). What is left is mostly the latch's own offset.

8.3 Decision spread with mismatch
---------------------------------

The project row decide_spread holds decide_mv over 10 mismatch samples at
tt, both ends of the input range, at a 3-sigma figure (mean plus three
sigma) of 0.15 mV. calpath now finds each die's trip point by bisection
from either rail instead of stepping a fixed list, so decide_mv is no longer
quantised to the bench's residual steps. Three attempts were made.

1. sw_rst from the mirror's diode node to v2 (8.2).
2. The latch pair from W = 2 um, L = 0.35 um to W = 8 um, L = 0.7 um,
   eight times the area, because its offset of about 23 mV (one sigma)
   divided by the gain of about 230 from the residual to VO was most of the
   spread. The kickback onto VO grows from about 16 to about 100 mV, but it
   comes after the decision and the next reset clears it; it moved the trip
   point by 9 uV. With the schematic amplifier the 3-sigma figure at
   VIN 0.3 V fell from 0.207 mV (6 samples) to 0.130 mV (10 samples). With
   the drawn amplifier it was 0.177 mV at VIN 0.3 V and 0.299 mV at
   VIN 0.75 V, and without mismatch the trip point sat at -0.15 to
   -0.21 mV at VIN 0.75 V at every corner.
3. sw_rst at minimum size. A probe at tt, VIN 0.75 V and zero residual
   showed VO 23 mV above VIN within 10 ns of the end of RST: the charge of
   the 2 um sw_rst onto v2, worth about -0.08 mV at the input. A minimum
   pair still settles v1 within a few ns, because v2 is diode-connected
   through M5 while RST is high. The trip points without mismatch moved to
   +0.04 mV (VIN 0.3 V) and -0.085 mV (VIN 0.75 V) at tt and to +0.06 and
   -0.07 mV at ss_cold (schematic amplifier, `signoff sim ... calpath
   --samples 0`).

What remains has two parts. The reset level of the output stage (v1 = v2,
0.55 to 0.59 V) differs from the closed-loop point (v2 = VIN) by
(VIN - v2)/A2, and the closed loop divides that by the first stage's gain
while the trial does not, so each decision is off by (VIN - v2)/A0, about
0.27 mV per volt with A0 near 71 dB. The rest is the latch's offset over
the trial gain, about 0.03 mV (one sigma). After attempt 3 the row gave
0.171 mV (VIN 0.3 V) and 0.180 mV (VIN 0.75 V) over 10 samples with the
schematic amplifier, and 0.211 mV (VIN 0.3 V) and 0.199 mV (VIN 0.75 V) with
the drawn amplifier extracted (`signoff run signoff/refbuf.toml` on commit
a5be085). The row without mismatch, decide, is met at every corner with
0.134 mV at worst (ff_hot, VIN 0.75 V). decide_spread stays on the list of
open items with its figure. The
remaining levers are a larger DC gain or a reset level that follows VIN,
and a trial longer than one clock cycle, each a change of the sequence or
of the output stage.

8.4 Time step of the wake
-------------------------

calpath holds its step to settings that resolve the latch, while the wake
runs at the default step. The wake was run at ss_cold and ff_hot, VIN 0.75 V,
with 4 mismatch samples and both forced offsets, once at the default step
and once with a 0.2 ns maximum step (`signoff sim signoff/refbuf.toml wake
--corner C --samples 4 --at vin=0.75 [--at max_step=2e-10]`, drawn
amplifier and bias, sw_rst still 2 um wide). The kept code and the offset
were the same at every point, so the wake keeps its default step. The table
gives the code and the offset in mV.

.. list-table::
   :header-rows: 1

   * - Run
     - ss_cold code
     - ss_cold offset
     - ff_hot code
     - ff_hot offset
   * - nominal
     - 32
     - 0.318
     - 31
     - 0.066
   * - force -1.07 uA
     - 3
     - 0.041
     - 13
     - 0.224
   * - force +1.07 uA
     - 60
     - 0.208
     - 50
     - 0.295
   * - sample 1
     - 32
     - 0.123
     - 32
     - 0.284
   * - sample 2
     - 37
     - 0.148
     - 36
     - 0.014
   * - sample 3
     - 30
     - 0.227
     - 30
     - 0.179
   * - sample 4
     - 35
     - 0.122
     - 35
     - 0.268

9. Layout
=========

9.1 Finger width and the model bins
-----------------------------------

The first drawing of refbuf_bias split the core and mirror devices into
4 um fingers. The extracted I_B at tt fell from 9.54 to 7.82 uA, and with
8 um PMOS halves it was still 5% low, because the kit's models are binned on
finger width (3.01 to 5 um and 7 to 100 um are separate bins). Every device
that sets a current is now drawn at the schematic's finger width, and the
extracted I_B is 9.54 uA, the schematic's. Only the switches are split into
fingers, with the same total width.

9.2 Pair dummies counted by LVS
-------------------------------

The input pair's end dummies were first drawn with their gates on VDDA and
LVS counted them as devices. They are now shorted on the tail, gate, source
and drain, and LVS drops them. The dummies of the mirror/M5 array are
shorted on TRIMA, those of the tail/M6 row on VDDA.

9.3 MIM bottom plate
--------------------

Met3 joining a MIM bottom plate beside its top plate broke Magic's capm.11
(1.34 um to unrelated met3). Each bottom plate is now reached from met2
through via2 under the capacitor's own contact strip.

9.4 Bias bench end point
------------------------

The bias bench first read the core current at the last point of its
transient. The schematic gave 96.2% at tt there, against 98.9% at the same
time in a longer run. The bench now runs 1 us past the point it reads.

9.5 Figures that moved with extraction
--------------------------------------

Only the mismatch figures moved by more than 10% between the schematic and
the extracted amplifier. The pre-trim sigma over 30 samples at tt was
2.38 mV on the schematic, 2.10 mV with the first drawn amplifier and
2.53 mV with the drawn amplifier after its mirror was made common-centroid,
whose circuit differs only by dummies and wiring. The extracted netlist
lists its devices in another order, so one seed draws a different die, and a
sigma from 30 samples carries about 13% (one sigma) of sampling error. The
decision spread moved from 0.171 to 0.211 mV at VIN 0.3 V (10 samples, about
24% sampling error on its sigma part). The unity-gain bandwidth at ss_cold
fell by 6% (10.42 to 9.83 MHz) with the extracted wiring in place of the
estimated wire loads, and the phase margin moved by less than one degree.

9.6 Device probes on drawn cells
--------------------------------

The loop and noise decks read gm, Id and noise of devices inside xota and
xbias by their schematic names. Extraction renumbers the devices, so with
refbuf_bias drawn the loop bench stopped with "no such device" and every
loop row went unmeasured. The loop and noise decks in the sign-off
configuration now read only terminal quantities, and the device figures
(gm1, I_B, gm·RB, gm5·Rc, the poles and the noise split) moved to the
decks operating and noise_split of signoff/refbuf_devices.toml, where no
cell is drawn.


10. Model bench
===============

10.1 Seed of the model's own decks
----------------------------------

A .option seed after the header gave the same die for every seed, because
ngspice keeps the first seed option that it reads and the header carries
one. The model's decks now set the seed ahead of the header's include.

10.2 Falling edge as the slew limit
-----------------------------------

The first model took its slew rate from the falling step, 24.4 V/us at tt,
while the rising edge slews at 11.4 V/us, and the settling time came out
14% off. The step run now adds a rising step from 0.3 to 0.6 V, whose slope
is the model's slew rate.

10.3 Loop-gain fit with two real poles
--------------------------------------

A fit with a real output pole and a real third pole put both at one
frequency (37 MHz at tt) and moved the settling time by 15% with the fit's
range. The output and third poles are now one second-order section (Q 0.6
to 1.3 over the corners), fitted down to a loop gain of 0.2.

10.4 Input-referred noise of a trial
------------------------------------

The unity-gain input-referred spectrum rises above the loop's crossover and
gave 117 uV rms for one trial at tt. The trial noise is now taken from the
output noise in unity gain, 57 uV rms (estimate from .noise).

10.5 DAC superposition below code 32
------------------------------------

Superposition of single-bit flips from code 32 fell 0.026 to 0.055 mV from
an operating point at every code, always worst at code 31, against the
0.02 mV that the check allows (make dac_superposition: tt, three samples,
both input levels). Above code 32 the steps are flat within 0.0035 mV. With
bit 5 clear the low units interact, and a unit's step grows by nearly 1% from
code 31 down to code 0. A second base at code 0 alone still left 0.033 mV,
and one quadratic term in the total trim current did not fit.

The model now takes codes 32 to 63 from code 32 with bits 0 to 4 set, as
before. Codes 0 to 31 start from code 0 with each of bits 0 to 4 set alone
(codes 1, 2, 4, 8 and 16) and carry one pairwise term in the bit weights,
fitted at code 31. Bit 5 is still code 0 against code 32. The model bench
reads these 13 codes and code 32 with HALF from one DC sweep of an index,
which matches an operating point at each code to the printed digits. The
pre-trim offset is now fitted over 30 samples (the eight dies and 22 seeds
that run only the operating point at code 32). The check now gives at most
0.011 mV, worst at code 63. The table gives the largest error in mV.

.. list-table::
   :header-rows: 1

   * - Seed
     - VIN 0.3 V
     - VIN 0.75 V
   * - 101
     - 0.0092
     - 0.0086
   * - 102
     - 0.0110
     - 0.0107
   * - 103
     - 0.0035
     - 0.0023

10.6 Model stopped by a railed DAC
----------------------------------

In the CI run of commit 4565591 the planted fault fault_dac_unit was not
caught: at ss_cold the model bench stopped with "the lower half of the DAC
does not move the offset", because the faulty units drive the first stage
into its rail at codes 0 to 4 (and at 8 and 16 in one sample), so no pair of
low bits moved the offset and the pairwise term had nothing to divide by. A
run that gives no value is not a caught fault. The model now fits no
pairwise term where at most one low bit moves the offset, and the fault
fails offset_model at every corner (19.6 mV at ff_hot, tens of volts at tt
and ss_cold, where the fitted DAC lies far outside what the model
describes). A unit of minimum width (w = 0.42 um) was tried first as the
slip, but its narrow-width threshold raised the step to 0.80 to 0.92 mV at
ss_cold and the figure stayed at 0.91 mV, within the limit, so the shorter
unit was kept.

11. Sign-off cost
=================

11.1 Runs repeated under two names
----------------------------------

signoff shares a run between rows only when their conditions are written
alike. The locked startup row names tramp alone, so its runs took the
deck's default VIN of 0.3 V, while the project rows ready_early and
startup_offset named tramp and VIN. Each corner ran the two supply-ramp runs
at VIN 0.3 V twice, one of them a 100 us ramp of about 5 CPU-minutes. The
loop_gain row repeated the two 6 pF loop runs at each corner in the same
way. The project rows are now split by VIN, with the VIN 0.3 V rows written
as the locked row is (ready_early, startup_offset, and ready_early_high and
startup_offset_high at 0.75 V), and loop_gain names the 6 pF load of the ugb
row. No condition was dropped.

11.2 Supply-ramp runs cut off by the time limit
-----------------------------------------------

In a clean-clone run of commit 59a1de5 on this machine, with three other
jobs of three simulations each beside it, every 100 us supply-ramp run at tt
was stopped by the bench's 10 minutes of wall time and gave no value, so the
startup rows failed. Each of these runs needed about 5.7 CPU-minutes, so two
runs sharing a core reach the limit. The runs are now cheaper (11.3) and a
corner runs two 100 us ramps instead of three, but a run still needs about
5 CPU-minutes, and a CI machine running more simulations than it has cores
would meet the same limit. The limit is left at 10 minutes.

11.3 Supply-ramp run time
-------------------------

Saving fewer nodes changed little. The KLU solver took 18% off the 100 us
run (359.7 s to 295.3 s of CPU at tt) with the same figures at tt and
ss_cold, and the first sleep and the end of the run, brought up to the
last sample that a figure reads, took 24% off the 1 us run (109.2 s to
82.7 s). Gear's method, the 20 ns step and the three wakes after the ramp
are kept (4.8). The run now ends 5.2 us after the last wake's EN edge, so a
READY later than about 4.2 us after EN leaves its offset sample outside the
run and voids the run instead of passing it. On the 1 us ramp the first
sleep now comes 0.9 us after the first offset sample at ss_cold, against
2.9 us before, and the measurement did not check that READY was still high
at its sample, so a READY that came later would have been sampled in
sleep. The measurement now fails such a READY.

11.4 The DAC start-up fault on a 100 us ramp
--------------------------------------------

fault_dac_startup reran the startup row, six supply-ramp runs of up to
6 CPU-minutes. It now fails the project row dacref_wake, a 4.4 us run of
the bias, the trim DAC at mid-code and the amplifier held as in the first
trial, over three wakes (the first from sleep, the second after 1 us of
sleep and the third after 0.2 us), read 0.8 us after each EN edge against
a copy held working. A first cut at a 2 ns step took about 40 CPU-seconds,
most of it in loading the matrix of the extracted blocks and the two bias
and DAC copies. At a 10 ns step it takes about 5 s. Without the start-up the
reference stays in its zero-current state and the row reads -0.006%. The
first cut also drove CAL and the code lines of the DAC from ideal sources;
they now pass through kit cells as in the other benches, with the same
figure at tt (99.987%).

11.5 Split rows and the unit-prefix check
-----------------------------------------

Once the supply-ramp offset at VIN 0.75 V formed a row of its own, signoff
took its 0.0031 mV at tt against the 1.5 mV limit for a missing unit
prefix and failed the row. The figure is in mV, as the other offsets are,
so the startup bench lists offset_mv in as_printed.

11.6 Trim sweep by operating points
-----------------------------------

The trim bench ran 64 fresh operating points, and 60 of them needed gmin
stepping after a failed Newton start (28.3 s of CPU a run at tt). One DC
sweep in binary order took 19.9 s, and in Gray order, where neighbouring
points differ in one bit, 17.6 s, with the offsets within 0.1 uV of the
operating points (nominal tt and two mismatch samples). Skipping the first
Newton start (noopiter) saved 7%, a larger itl2 made the sweep slower, and a
sweep with each bit ramped over four sub-steps fell back to gmin stepping at
almost every point and took 74 s.

11.7 Late latch decision hidden by the SR latch
-----------------------------------------------

The calpath trials now end at 440 ns and read CMP 18 ns after the test
trial's STROBE, against 519 ns before. The latch resolves in about 3.5 ns at
tt and 7 ns at ss_cold with VIN 0.75 V. CMP alone cannot show a trial that
has not resolved, because the SR latch holds the first trial's decision
until the StrongARM resolves, so a trial decided low reads low either way.
Both StrongARM outputs are now read with CMP, and a trial fails unless they
stand within 10% of opposite rails and agree with CMP. The probe names the
latch's internal nodes, so it holds while refbuf_latch is simulated from
its schematic and fails the run, rather than passing it, once the latch is
drawn and its nodes are renamed.

11.8 Calibration-path search
----------------------------

The bisection from each rail ran eight trials over +-0.4 mV. The trials
now stay on the same 3.125 uV grid, the low-rail search starts over
+-0.2 mV and the high-rail search 16 steps either side of the low-rail trip
point, and a trip point beyond a start bracket is still found because an
assumed end is tried before it is taken. The residual of each trial is
interpolated between closed-loop operating points at the two ends of the
grid, which were linear to within 0.1 nV. A run takes 16 transients
instead of 20, and decide_mv, trip_low_mv and trip_high_mv agreed with the
old search to 1 nV at three corners and on three mismatch samples at tt
(about 70% of the CPU time of a run).

11.9 Pre-trim dies of the model
-------------------------------

The model's 30 pre-trim samples (seeds 101 to 130) gave a sigma of 2.06 to
2.20 mV against 2.49 to 2.55 mV from the mismatch bench. ngspice gives each
device its mismatch draw in netlist order, and the die deck placed its code
buffers ahead of the amplifier, so even a common seed would have drawn
another die. The model now runs the mismatch bench's own circuit, taken
from its deck at run time, with the seeds of the mismatch rows (1 to 30),
and the die deck follows the same order up to the trim DAC, so its eight
dies are samples 1 to 8. Every run checks seed 1 on both decks within
5 uV. With these dies the model's step spread at tt rose from 1.96% to
5.57% sigma, which shows how little eight dies fix that spread, and
offset_p997_mv at tt moved from 0.471 to 0.398 mV. The calibration trials of the
die deck now stop at 420 ns, because the last 100 ns only fed a second
latch decision that no fit read. A corner of the model bench takes about
200 s of CPU (184.5 to 207.2 s in the CI run of commit fdc1247), against
193 to 225 s before.

12. Reference tap during calibration
====================================

12.1 Charge of Cs into the tap at every reset
---------------------------------------------

A wake at tt, VIN 0.3 V and 4 pF, with the extracted amplifier (commit
10daa44), moved VIN by up to +323 mV. RST tied VO to INN, which sw_cal ties
to VIN during calibration, for the whole reset cycle. Between resets VO
followed v2 through Cs, up to 1.4 V, so each reset put the charge of Cs
(0.39 pF) into the tap behind its 10 kOhm source. The latch, whose second
input was the VIN pin, added 19 to 43 mV at each STROBE.

The first fix kept the tie to INN but closed it half a cycle after RST, on
a separate TAP line, and opened it with RST. A weak path of 200 kOhm
precharged VO towards INN at calibration entry, and the latch compared VO
with a capacitor tied to INN with it. The reset peaks fell to 8 to 13 mV
at tt, but two faults remained. VO still swung with v2 beyond the rails at
the ends of the input range (to 2.08 V at VIN 0.75 V and ff_hot, below
ground at VIN 0.3 V), lost charge through the switches there, and the tie
put the loss into the tap (-43 mV at ff_hot). The tie also came only 50 ns
before the trial, so the tap was still settling when the trial began, and
INN lagged VIN behind sw_cal. decide rose to 0.19 to 0.36 mV, with trip
points up to 0.5 mV apart from the two rails, and failed at tt and ss_cold
with VIN 0.3 V.

Nothing of the sampling network now reaches INN. RST ties VO to v2 in the
amplifier and the latch's reference capacitor to VO, so both hold v2's
reset level when RST falls, and the latch still decides on how far v2 moves
after the reset. VO swings with v2 inside the rails, and the TAP line, the
precharge and the extra entry cycle are gone. decide is met at every corner
again with trip points within 0.02 mV of each other from the two rails.

12.2 Bias start
---------------

With the reset charge gone, the largest event was the start of the wake:
+174 mV at tt and VIN 0.3 V, 90 ns after EN. The tail took PB straight from
the beta multiplier, rose by 1 V in 10 ns and drew the pair's channel
charge from the tap. A first filter of 100 kOhm between PB and the gates
of the tail and M6 brought the start down to 17 mV at ss_cold, but the M6
gates behind it took up each trial's swing of v2 through Cgd and held it
for about 120 ns. The output stage then carried the previous trial into
the next, decide failed from the high rail at tt and ss_cold, and each
reset moved the tap by up to 41 mV through v1. Only the tail is now behind
the 100 kOhm, against 1 pF of PMOS gate capacitance to VDDA. M6 stays on PB.

The tail alone behind the filter still carried a little of each trial into
the next, through the tail's Cgd. The trip points from the two rails stood
0.019 mV apart at tt and VIN 0.75 V (0.006 mV without the filter), and
decide_spread read 0.266 mV on the mismatch rows' samples and 0.273 mV on
another ten (0.249 mV for the design before this section on those ten). A
minimum transmission gate now bypasses the resistor while CAL is high, so
the filter acts at the wake and in normal operation, and the search sees
the tail gate on PB through a few kOhm. decide_spread then read 0.174 mV on
the rows' samples with the amplifier's schematic (block run). With the
extracted amplifier it read 0.233 mV in the CI run of commit 972434e,
against 0.211 mV in the run of commit fdc1247. The extracted netlist lists
the amplifier's devices in another order, so these are other dies, and the
figure moves more between draws than between the designs: three further
draws of ten samples (seeds 1 to 3, block runs, extracted amplifier) gave
0.240, 0.172 and 0.274 mV, and 0.177, 0.249 and 0.262 mV for the design of
commit 10daa44. Pooled over the 30 dies of the three draws, the mean of
decide_mv is 0.063 mV at VIN 0.3 V and 0.102 mV at 0.75 V (0.072 and
0.105 mV over the 20 dies of seeds 1 and 3 for commit 10daa44). The worse
end of the input range carries (VIN - v2)/A0, with v2 at its reset level
near 0.55 V, as in section 8.3.

12.3 CAL edges
--------------

sw_cal and sw_fb shared the CAL lines with sw_out and sw_cc, about 0.25 pF
on an inv_1, so their halves switched up to 2.5 ns apart and the two
switches overlapped. They now have their own drivers, through a
break-before-make pair of NOR gates with a delay cell, so one is open about
0.5 ns before the other closes. An order with sw_cal leading in both
directions was tried and moved the tap by -33 mV at entry, because for
0.5 ns the closed loop drove the tap through both switches.

At entry the output stage is now reset from the CAL edge itself. The
sequencer raises RST with CAL, and RST passes a NAND gate with the CAL line,
so sw_rst closes only once sw_out has opened. With RST from the sequencer
alone, v2 moved VOUT by 25 mV while sw_out was still closed, INN followed,
and sw_cal put the difference into the tap. With the earlier entry, RST one
cycle after CAL and sw_cal on the CAL lines, the entry moved the tap by
-20 mV at tt, and v1 swung in open loop under the pair for that cycle.

The charge of sw_fb at entry lands on INN, which floats for 0.5 ns, and
reached the tap as sw_cal closed. Half-size dummies on the INN side of
sw_fb now take it up. Dummies on the tap side of sw_cal take up part of its
charge. At half size they turned the exit event from -18 mV to +20 mV at
ff_hot, because the tap also moves the other way about 1 ns later, when v2
meets VOUT through sw_out. At a quarter size the two events are -16 and
+13 mV.

The break-before-make pair first waited on delay cells of about 0.5 ns.
The two dlygate4sd3 cells made a wake run about a quarter slower (34.5
CPU-seconds at tt against 26.1 for the design before this section, one
ngspice run each on the same machine), so each NOR gate now waits on the other's true line, which switches two
inverters after its NOR. With inverters for the line drivers, a NAND gate in
place of the first RST inverter, and no second tie for the latch's reference
capacitor, a wake run takes 28.5 CPU-seconds (extracted amplifier).

12.4 Latch ramp of the model
----------------------------

With the reference capacitor in the latch, the model bench stopped at every
corner with "the latch ramp does not cross the latch's offset": every
latch of latch.sp read high over the whole ±30 mV ramp. The ramp drove INP
through 10 kOhm with no capacitance of its own, while the latch's reference
input now carries 0.39 pF, so the kick of each decision moved INP far more
than the reference. In calibration VO carries Cs, so each ramped INP now
carries a capacitor of the size of Cs, and the model reads the latch as it
decides in the circuit.

12.5 Hold repair of the first sequencer cut
-------------------------------------------

The first cut, with a TAP output from a falling-edge flip-flop and a PRE
output for the precharge (12.1), passed its testbench but stopped the flow
in clock-tree synthesis with "Max buffer count reached": hold repair at the
fast corner, with the clock's 0.5 ns uncertainty, needed more buffers than
the repair allows on a block this small. The design that followed needs no
new output, the sequencer only raises RST with CAL, and the flow closes
with 0.099 ns of hold slack (0.113 ns before). Neither the uncertainty nor
the repair margin was changed.

13. Second load range
=====================

13.1 Search gain in range 1
---------------------------

With the extra M5 gates on v1 the trial gain falls from about 230 to about
130, so the latch's share of the decision nearly doubles. Parking the extra
units for the search and switching them in when CAL falls was not chosen.
It needs the extra M6 gates moved onto PB at the end of the search as well,
and that is the same bus of about 1 pF that lifts PB by about 0.37 V and
stops the beta multiplier when it is switched after the bias has started
(review item L2). The extra units therefore stay on through calibration,
and decide_range1 runs the calibration path in range 1 at both ends of VIN
and every corner.

With the range-0 trial timing, decide_range1 read 0.150 mV at tt and
0.231 mV at ss_cold, both at VIN 0.3 V and 12 pF, against 0.15 mV (block
runs of calpath on the schematic). The trip point from the low rail stayed
at 0.03 mV, while the one from the high rail moved to 0.23 mV: the doubled
output stage did not return from the previous trial's rail within the one
cycle of reset. Three changes were run at ss_cold and VIN 0.3 V:

.. list-table::
   :header-rows: 1

   * - Change
     - decide_range1 (mV)
   * - none
     - 0.231
   * - g6 pass gate 4 um wide instead of 0.42 um
     - 0.213
   * - amplification of two cycles
     - 0.156
   * - reset of two cycles
     - 0.081

The sequencer now holds each reset a second cycle in range 1, which adds
five cycles, 0.5 us, to the wake in that range. The calibration path
bench follows the same timing.

13.2 No Rc switch for range 1
-----------------------------

The plan switched Rc to a range-1 value inside a string of the same unit.
The sweep of its length in range 1 (refbuf compensation and tracking,
section 4) puts the best worst-case margin at the drawn 23 um: 65.9 degrees
at ff_hot and 12 pF, 0.3 degree below the 25.5 um string, while a halved
Rc leaves 59.4 degrees. Rc therefore has one value in both ranges, and no
switch sits in the string. The zero moves by less than 4% between the
ranges, because the doubled gm5 only shortens 1/gm5 beside Rc.

13.3 Off pass gate on PB
------------------------

In range 0 the pass gate between PB and the extra M6 gates is off, with
VDDA on its far side. At ff_hot its leakage pulls PB up and lowers I_B from
15.31 to 14.48 uA, 5.4%, with the UGB at 6 pF from 21.0 to 19.9 MHz and
the phase margin from 71.5 to 70.8 degrees (operating and loop benches on
the schematic, block runs). tt and ss_cold do not move. Every range-0 row
is still met, so the gate was kept at minimum size.

13.4 Model settling in range 1
------------------------------

The model reads range 1's loop from its own range-1 loop run and meets
settle_agree in range 0, but settle_agree_range1 stays unmet after three
attempts, each run at the three corners on the schematic (block runs of
the model bench):

1. The loop fit of range 0, with a free zero, gave a model 12.9% slow at
   tt, 16.9% slow at ss_cold and 22.5% fast at ff_hot.
2. The zero held at 1/(2 pi Cc (Rc - 1/gm5)), with gm5, Rc and Cc from the
   circuit's own runs (zero.sp), and the rest fitted: 27.3% and 29.0% slow
   and 7.5% fast. The same fit moved range 0 at tt from 8% to 20.4%, over
   the locked row's 15%.
3. Three real poles, or a fitted doublet beside the pole pair, with the
   zero free or held: no form came within 15% at both ss_cold and ff_hot,
   the best being 23.5% slow and 22.0% fast.

Every fit matches the loop gain within about 2% up to the crossover, so
the loop is not what the model misses. The closed-loop transfer from VIN to
VOUT on the noise bench does depart from the one built from the loop gain,
by 2% in magnitude at 8 MHz at ff_hot in range 1, but a filter that put
that difference on the model's output made the range-0 step at tt slower,
from 8.4% to 20.7% over the transistors, so the small-signal closed loop
does not explain it either. The difference lies in how the step leaves the
slew. At tt the transistors come out of it closer to the final value and
then settle with a time constant of about 9 ns against the model's 11 ns,
and at ff_hot they overshoot by 11.5 mV and leave a tail of about 0.7 mV
that decays over some 40 ns, right at the 0.75 mV band. The model's slew
limit is a tanh of the first stage's input with the rate of the probe
step, and the mechanism in the transistors was not found.

On the extracted amplifier the range-1 transistor step is slower still,
113, 177 and 89 ns at tt, ss_cold and ff_hot against 67, 118 and 71 ns on
the schematic, and the model, at 80, 146 and 60 ns, falls 17.5 to 32.8%
short (CI run of commit 4cd266e). The step saved with PB at tt showed PB
lifted by 6 mV through the Cgd of the 32 M6 units and the wiring beside
v2, and VOUT following PB's recovery with a tail of about 1 mV that decays
over some 50 ns (block run of the model's step deck on the extracted
netlist of commit f62a3c0). The model has no such path.

The model keeps the free fit, because holding the zero breaks range 0, and
its log prints the circuit's zero beside the compensation note's value and
the settling time with the zero held. settle_agree_range1 is printed as
unmet with its three records.

13.5 Hold repair of the range-1 reset
-------------------------------------

The second reset cycle was first a fourth state of the trial phase. The
flow then stopped in clock-tree synthesis with "Max buffer count reached":
hold repair at the fast corner needed 102 buffers to reach its 0.1 ns
margin, one more than it may insert, although its last pass stood at
+0.064 ns. A placement density of 0.30 in place of 0.45 needed the same.
The extra cycle is now counted on the wait counter, which is idle during
the search, and the flow closes with 0.0885 ns of hold slack (block run of
`make flow`). Neither the clock uncertainty nor the repair margin was
changed. RANGE is declared a false path in the constraints, like EN and
OK, because it passes the range latch only while EN is low.

13.6 First sign-off run with range 1
------------------------------------

The first clean-clone run of `.ci/run` with range 1 (commit f62a3c0,
pinned to two cores) failed after 102.2 minutes and 193.7 CPU-minutes.
settle_agree read 18.5% at ff_hot against 15%: the range-1 pass gate on PB,
off in range 0, was an LVT PMOS, whose leakage from VDDA into PB lowered
I_B and slowed the transistor step (13.3). The PMOS is now standard Vt at
the same size, and the model bench at ff_hot on the extracted amplifier
gave 10.2% (block run). The 100 us supply ramp at tt ran past the startup
bench's time-out of 10 minutes, which two cores shared with other runs
cannot hold, and the time-out is now 30 minutes. The run was also over the
budget, so:

- The wake, range-change, cut-wake and calibration-path decks and the
  model's step and latch decks now use KLU. A wake run at tt took 22.1
  CPU-seconds against 33.3 with Sparse and gave the same figures to five
  digits, and calpath gave the same decide figures at tt. The trim sweep
  stalled in gmin stepping with KLU, so the DC decks keep Sparse.
- The wake runs end 1.3 us after the latest READY (6.5 us) rather than at
  7 us, and the range-change run at 12.3 us rather than 14 us.
- offset_wake_range1 runs two mismatch samples a corner and input level
  rather than four.

14. Supply and bias good
========================

14.1 OK level on mismatch dies
------------------------------

On some dies at ss_cold OK never rose at 1.62 V, so the sequencer stayed in
reset and the offset was never nulled. The bench ok_ramp (refbuf_bias alone,
extracted, VDDA and VDDD ramped to 1.98 V in 100 us with EN high) gave a
level of 1.518 V without mismatch at ss_cold, and 1.524 V mean, 36.0 mV
sigma and 1.632 V of mean plus three sigma over 50 mismatch samples, with
one die at 1.647 V (the new row ok_level, missed). Over 100 samples the
figure was 1.623 V (mean 1.523 V, sigma 33 mV). The first 30 samples gave
1.605 V and passed, so the row takes 50. On the schematic at the kit's sf
corner and -40 C, 1.62 V, one die of 100 never raised OK on the whole ramp.

OK rises where 0.41 VDDA exceeds the VGS of the sense device plus the drop
across the pull-down limit xok2 (oks). The limit was twice the I_B/4
pull-up, so xok2 carried half of its own saturation current and oks moved
strongly with the ratio of the two. The small PMOS copies and the NMOS
diode that set that ratio (xok3 and xok5 at 4/0.5, xok6 at 2/1) then
carried most of the spread.

The attempts, on the schematic at ss_cold over 100 samples unless stated:

1. The divider tap one segment up (0.448 VDDA) lowered the level to
   1.38 V at ss_cold and 1.19 V at ff_hot without mismatch, and the spread
   only by the same 8%.
2. Every sense device four times larger at L = 1 um (xok3 and xok5 8/1,
   xok1 8/2, four limit units) let OK rise at 0.90 V at tt with the core at
   7.5% of its current. The L = 1 um copies carry far less than their share
   of the L = 0.5 um diode's current at low VDDA, so OK no longer waited for
   the core.
3. The limit at four and at eight times the pull-up gave a sigma of 13.5
   and 15.2 mV and a mean of 1.43 and 1.42 V. At sf and -40 C the ratio of
   four let okd fall to within 153 mV of the output inverter's threshold at
   a VDDA of 1.08 V, where the core carried 8% of its current, and OK rose
   with the core at 82% of its current at 1.62 V.

The pull-up is now I_B/2 in two units, the sense two units at the same
density, the limit copy two units and the limit three units, so the limit
is three times the pull-up and xok2 works deep in triode. The sense draws
I_B more than before, 10 uA at tt. On the extracted block over 50 samples
the level is 1.330 V mean and 14.4 mV sigma at tt, 1.446 V and 14.0 mV at
ss_cold and 1.218 V and 15.3 mV at ff_hot, and ok_level reads 1.488 V at
worst (ss_cold). The core current where OK rises is at least 87.1% of its
value at 1.62 V (ff_hot), and the row ok_current holds it at 85%, the end
of the core's start-up knee at the sign-off corners. In a wake OK rises
0.07 to 0.22 us after ON, with the core at 99 to 116% of its final current
(bias deck on the extracted block, block runs at the three corners). At
the crossings of refbuf crossings (extracted, without mismatch, block runs
of ok_ramp) the level is 1.27 to 1.38 V, with the core at 90.1 to 91.7% of
its current at 1.62 V. A whole-circuit wake at ss_cold (6 pF, VIN 0.3 V,
refbuf_ota and refbuf_bias extracted) over 40 mismatch samples reached
READY on every die, 3.552 us after EN, with offsets of 0.005 to 0.273 mV
and kept codes of 13 to 46 (block run on commit d21fa3c).

At the kit's fs and sf corners at -40 C and 1.62 V (extracted, 50 samples,
block runs outside CI), the level is 1.524 V and 1.351 V at mean plus three
sigma. At sf, where the PMOS threshold is high and the NMOS threshold low,
the core's knee lies higher and the trip lower, and OK rises with the core
at 76.6 to 88.6% of its current at 1.62 V, 34 of 50 dies below the 85% of
ok_current. The trip follows the NMOS threshold and the knee mostly the
PMOS one, so a skew of the two narrows the window between them. Neither
corner is a sign-off corner.

14.2 Unit names in the noise split
----------------------------------

The CI run of commit 4b6c966 printed noise_mirror as not measured. The
noise split sums the noise of every bias device by instance name and still
named the single xok1, xok2, xok3, xok5 and xok6. It now names their units,
and gives 18.25 nV/rtHz at tt again (`signoff run
signoff/refbuf_devices.toml`). The row is a stretch row, so that run passed.
