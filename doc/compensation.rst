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
