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
calpath deck holds its step to 0.2 ns. Four mismatch samples of the wake at
tt and VIN 0.75 V gave the same codes and offsets with the default step and
with a 0.2 ns step (lead run, outside the sign-off), so the wake keeps the
default step.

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
