.. ---------------------------------------------------------------------------
.. compensation.rst -- nulling resistor, poles and zero of the amplifier
.. ---------------------------------------------------------------------------

=================================
refbuf compensation and tracking
=================================

1. Nulling resistor
===================

The amplifier is compensated by Cc (cap_mim_m3_1, 25 x 25 um) in series with
the nulling resistor Rc (res_high_po, 1.41 um wide, 23 um long). The second
stage M5 is biased from the beta multiplier, whose RB is the same
res_high_po at the same width, so gm5 follows 1/RB and gm5·Rc holds over
process and temperature.

The zero of the Rc-Cc branch cancels the output pole when

    Rc = (1/gm5)(1 + (C1 + C2)/Cc)

where C1 is the capacitance on v1 and C2 the load on the output. The plain
form (1/gm5)(1 + CL/Cc) leaves out C1. Here C1 is 0.65 pF, mostly the gates
of the sixteen M5 units, which is half of Cc and cannot be neglected. With
C2 = 6.2 pF (6 pF behind the sampling switch and 0.2 pF of wire) the
cancelling value is 6.4/gm5, about 2.5 kOhm at tt.

Rc is made larger than that, 14.2 to 14.6/gm5 (5.6 kOhm at tt). The zero
then sits below the output pole, between the unity-gain frequency and the
output pole, where it adds phase lead at the crossover. The cost is a third
pole, (C1 + Cc)/(2 pi Rc C1 Cc), which falls from about 150 MHz at the
cancelling value to 65 to 80 MHz. The sweep in section 3 shows that the
cancelling value leaves only 60 degrees at ff_hot and 6 pF, because the
mirror's pole-zero pair, the sampling switch in series with CL and the
10 kOhm source are not in the two-pole formula, while 14/gm5 gives 71
degrees. A still larger Rc moves the third pole below 65 MHz and lifts the
crossover frequency by 10 to 15% for one more degree.

2. Poles and zero at each corner
================================

The table gives the figures of the operating point at VIN 0.3 V and 6 pF
from `signoff sim signoff/refbuf_devices.toml operating --corner C` on the
schematic, run on commit 777dbb2 (the amplifier as frozen for layout). The
phase margin and unity-gain frequency are those of the loop bench
(`signoff sim signoff/refbuf.toml loop`) at the same point and commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm5 (mS)
     - Rc (kOhm)
     - gm5·Rc
     - C1 (pF)
     - Cancelling Rc (kOhm)
     - Zero (MHz)
     - Output pole (MHz)
     - Third pole (MHz)
     - UGB (MHz)
     - PM (deg)
   * - tt
     - 2.61
     - 5.58
     - 14.6
     - 0.646
     - 2.45
     - 24.2
     - 41.5
     - 66.7
     - 17.2
     - 80.2
   * - ss_cold
     - 2.23
     - 6.30
     - 14.1
     - 0.649
     - 2.61
     - 19.1
     - 36.7
     - 56.6
     - 13.1
     - 86.6
   * - ff_hot
     - 2.95
     - 4.80
     - 14.2
     - 0.656
     - 2.42
     - 31.9
     - 44.8
     - 80.2
     - 20.9
     - 71.4

gm5·Rc stays within 14.1 to 14.6 over the three corners while gm5 moves by
32% and Rc by 31%, which is the tracking that the beta multiplier gives.
The stretch row gm5_rc of the configuration refbuf_devices prints it at
every corner and both ends of the input range.

3. Phase margin against Rc
==========================

The sweep below was run once, outside the sign-off, on a scratch copy of
the schematic in which Rc's length was a deck parameter (1.41 um wide,
lengths 9.4 to 29 um), at VIN 0.3 V and 6 pF with the sampling switch
closed. The first column is the length, the second gm5·Rc at that corner.

.. list-table::
   :header-rows: 1

   * - Rc length (um)
     - gm5·Rc, ff_hot
     - PM ff_hot (deg)
     - PM tt (deg)
     - PM ss_cold (deg)
     - Third pole, ff_hot (MHz)
   * - 9.4
     - 6.2
     - 60.4
     - 67.5
     - 72.7
     - 183
   * - 14.0
     - 8.9
     - 64.9
     - 72.5
     - 77.9
     - 128
   * - 18.3
     - 11.4
     - 68.5
     - 76.7
     - 82.3
     - 99.5
   * - 23.0 (drawn)
     - 14.2
     - 71.4
     - 80.2
     - 86.6
     - 80.2
   * - 29.0
     - 17.7
     - 72.5
     - 82.0
     - 90.1
     - 64.3

4. Range 1
==========

In range 1 the output stage has 32 M5 and 32 M6 units, twice those of
range 0, and drives 8 to 12 pF behind a sampling switch of twice the width,
plus the same 0.2 pF of wire. The first stage, Cc and Rc are those of
range 0. The extra M5 gates are switched onto v1, so C1 doubles with gm5.
At the drawn Rc the zero stays within 4% of its range-0 frequency, while
gm5·Rc doubles to 27 to 29 and the third pole falls from the 57 to 80 MHz
of range 0 to 37 to 56 MHz.

4.1 Poles and zero at each corner
---------------------------------

The table gives the figures of the operating point in range 1 at the drawn
Rc (23 um) from `signoff sim signoff/refbuf_devices.toml operating
--corner C --at range=1 --at cload=8e-12,12e-12 --at vin=0.3,0.75` on the
schematic, run on the working tree of the range-1 change, commit
f62a3c0. gm5 is the sum over all 32 units, and gm1·Rc is gm1 times
Rc from the same print. Only the output pole depends on the load.

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN (V)
     - gm5 (mS)
     - Rc (kOhm)
     - gm5·Rc
     - C1 (pF)
     - gm1·Rc
     - Zero (MHz)
     - Output pole, 8 pF (MHz)
     - Output pole, 12 pF (MHz)
     - Third pole (MHz)
   * - tt
     - 0.3
     - 5.22
     - 5.58
     - 29.2
     - 1.29
     - 0.75
     - 23.3
     - 46.5
     - 32.0
     - 44.6
   * - tt
     - 0.75
     - 5.08
     - 5.58
     - 28.4
     - 1.25
     - 0.69
     - 23.4
     - 46.0
     - 31.6
     - 45.3
   * - ss_cold
     - 0.3
     - 4.45
     - 6.30
     - 28.1
     - 1.30
     - 0.71
     - 18.4
     - 41.7
     - 28.8
     - 37.2
   * - ss_cold
     - 0.75
     - 4.25
     - 6.30
     - 26.8
     - 1.27
     - 0.61
     - 18.5
     - 40.3
     - 27.8
     - 37.6
   * - ff_hot
     - 0.3
     - 5.91
     - 4.80
     - 28.4
     - 1.31
     - 0.76
     - 30.8
     - 49.2
     - 33.8
     - 54.9
   * - ff_hot
     - 0.75
     - 5.85
     - 4.80
     - 28.1
     - 1.25
     - 0.72
     - 30.8
     - 50.0
     - 34.4
     - 56.2

The unity-gain frequency and phase margin at the same points come from the
loop bench of the sign-off configuration, `signoff sim signoff/refbuf.toml
loop --corner C --schematic --at range=1 --at cload=8e-12,12e-12 --at
vin=0.3,0.75`, on the schematic and the same working tree (commit
f62a3c0).

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN (V)
     - UGB, 8 pF (MHz)
     - PM, 8 pF (deg)
     - UGB, 12 pF (MHz)
     - PM, 12 pF (deg)
   * - tt
     - 0.3
     - 17.6
     - 80.5
     - 16.1
     - 73.9
   * - tt
     - 0.75
     - 15.4
     - 81.5
     - 14.0
     - 76.5
   * - ss_cold
     - 0.3
     - 13.4
     - 87.6
     - 12.5
     - 81.0
   * - ss_cold
     - 0.75
     - 9.9
     - 94.3
     - 9.5
     - 94.7
   * - ff_hot
     - 0.3
     - 20.9
     - 71.4
     - 19.0
     - 65.9
   * - ff_hot
     - 0.75
     - 20.4
     - 71.0
     - 18.4
     - 66.1

The smallest margin is 65.9 degrees at ff_hot, 12 pF and VIN 0.3 V, and the
smallest bandwidth at 12 pF is 9.5 MHz at ss_cold and VIN 0.75 V. At 12 pF
the zero lies below the output pole at every corner, and the third pole
lies at 2.8 to 4 times the crossover frequency.

4.2 Phase margin against Rc
---------------------------

The sweep below was run outside the sign-off on a scratch copy of the
schematic of the working tree of the range-1 change (commit f62a3c0),
in which Rc's length was a deck parameter (1.41 um wide, lengths 8 to
33 um). A scratch configuration held the sign-off corners with the loop and
operating benches, and `signoff sim` ran both with `--corner
tt,ss_cold,ff_hot --at range=1 --at lrc=8,11.5,14,18,20.5,23,25.5,28,33
--at cload=8e-12,12e-12 --at vin=0.3,0.75` and the sampling switch closed.
At 23 um the copy gives the figures of section 4.1 exactly. Each phase
margin is the worse of the two ends of VIN. gm5·Rc and the third pole are
taken at ff_hot and VIN 0.3 V, gm1·Rc is the largest over the corners and
VIN, and the UGB is the smaller of the two ends of VIN.

.. list-table::
   :header-rows: 1

   * - Rc length (um)
     - gm5·Rc, ff_hot
     - gm1·Rc, largest
     - PM 12 pF, tt (deg)
     - PM 12 pF, ss_cold (deg)
     - PM 12 pF, ff_hot (deg)
     - PM 8 pF, tt (deg)
     - PM 8 pF, ss_cold (deg)
     - PM 8 pF, ff_hot (deg)
     - Third pole, ff_hot (MHz)
     - UGB 12 pF, ss_cold (MHz)
   * - 8.0
     - 10.8
     - 0.29
     - 63.6
     - 68.9
     - 56.6
     - 68.7
     - 73.9
     - 60.7
     - 144
     - 8.6
   * - 11.5
     - 14.9
     - 0.40
     - 66.7
     - 72.2
     - 59.4
     - 72.2
     - 77.6
     - 63.9
     - 105
     - 8.7
   * - 14.0
     - 17.8
     - 0.48
     - 68.8
     - 74.5
     - 61.2
     - 74.5
     - 80.1
     - 66.0
     - 87.4
     - 8.8
   * - 18.0
     - 22.5
     - 0.60
     - 71.6
     - 77.7
     - 63.8
     - 77.9
     - 83.8
     - 68.8
     - 69.2
     - 9.1
   * - 20.5
     - 25.5
     - 0.68
     - 73.0
     - 79.5
     - 65.1
     - 79.4
     - 85.9
     - 70.1
     - 61.2
     - 9.3
   * - 23.0 (drawn)
     - 28.4
     - 0.76
     - 73.9
     - 81.0
     - 65.9
     - 80.5
     - 87.6
     - 71.0
     - 54.9
     - 9.5
   * - 25.5
     - 31.3
     - 0.84
     - 74.3
     - 81.9
     - 66.2
     - 80.7
     - 88.8
     - 71.3
     - 49.8
     - 9.8
   * - 28.0
     - 34.3
     - 0.92
     - 73.9
     - 82.3
     - 66.0
     - 79.7
     - 89.1
     - 70.6
     - 45.5
     - 10.1
   * - 33.0
     - 40.1
     - 1.07
     - 70.4
     - 79.8
     - 63.8
     - 72.3
     - 83.7
     - 65.9
     - 38.9
     - 10.9

The worst margin is set by ff_hot at 12 pF at every length. It rises by
9 degrees from 8 to 23 um and is flat within 0.3 degree from 23 to 28 um.
At 33 um gm1·Rc passes 1 and the margin falls at every corner.

4.3 Choice of Rc
----------------

gm1·Rc is kept at or below about 0.9 (review item L4), which limits the
string to about 27 um. Range 1 keeps Rc at its range-0 length and no Rc
switch is built. The doubled C1 of the extra M5 gates pulls the third pole
down as gm5 doubles, and the sweep shows no shorter or longer string that
gains margin within gm1·Rc ≤ 0.9. Halving Rc, which would bring gm5·Rc back
to its range-0 value, costs 6.5 degrees at ff_hot and 12 pF, and 25.5 um
gains 0.3 degree. The zero and the pole pair are judged on the loop bench
rather than by the two-pole formulas, which read range 0 up to 12 degrees
high at ff_hot (review item L4).
