.. ---------------------------------------------------------------------------
.. crossings.rst -- the buffer at corners that cross the specified ranges
.. ---------------------------------------------------------------------------

==================
refbuf crossings
==================

1. Corners
==========

The sign-off corners pair the slow process with low supply and cold, and
the fast process with high supply and hot. The specification's ranges also
allow the crossings below, which were run once outside CI. The
configuration signoff/extra/crossings.toml includes the sign-off
configuration and adds these corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.62
     - 125
     - high
   * - ff_cold
     - ff
     - 1.62
     - -40
     - low
   * - tt_rc_high
     - tt
     - 1.8
     - 27
     - high
   * - tt_rc_low
     - tt
     - 1.8
     - 27
     - low

2. Results
==========

Each block's shortest bench ran once at each corner: loop (amplifier, bias
and switches), trim (DAC), calpath (latch and calibration path) and
powerdown, and the whole-circuit wake with its nominal and forced-offset
runs. The run was `make crossings` on commit a5be085, with refbuf_ota and
refbuf_bias simulated from their extracted layouts and the other blocks from
their schematics, without mismatch samples. Every row that these benches
feed was met at every crossing; the table gives the worst figure of each.
`make crossings` ran again on a fresh clone of commit fdc1247, after the
trim sweep and the calibration-path search were made cheaper, and every row
was met again.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_hot
     - ff_cold
     - tt_rc_high
     - tt_rc_low
   * - Phase margin, deg (at least 55)
     - 84.1
     - 74.2
     - 85.7
     - 73.2
   * - Phase margin, switch open, deg (at least 45)
     - 100.4
     - 93.1
     - 103.2
     - 93.3
   * - Unity-gain bandwidth, 6 pF, MHz (at least 8)
     - 10.84
     - 14.74
     - 11.94
     - 17.03
   * - DC loop gain, dB (at least 60)
     - 68.0
     - 70.3
     - 70.3
     - 70.0
   * - Trim range, mV (at least 9)
     - 11.64
     - 11.12
     - 10.90
     - 11.14
   * - Trim step, mV (at most 0.45)
     - 0.402
     - 0.404
     - 0.382
     - 0.391
   * - decide_mv, mV (at most 0.15)
     - 0.106
     - 0.084
     - 0.100
     - 0.087
   * - Power-down current, uA (at most 3)
     - 0.019
     - 0.0003
     - 0.0012
     - 0.0012
   * - Enable to ready, us (at most 5)
     - 3.55
     - 3.55
     - 3.45
     - 3.45
   * - Output error at ready, % (at most 0.1)
     - 3.0e-5
     - 1.0e-5
     - 1.7e-5
     - 1.5e-5
   * - Active supply current, uA (at most 500)
     - 220
     - 212
     - 193
     - 270
   * - Wake offset, nominal, mV (at most 1.5)
     - 0.023
     - 0.091
     - 0.065
     - 0.061
   * - Wake offset, forced pre-trim offset, mV (at most 1.5)
     - 0.110
     - 0.224
     - 0.192
     - 0.154

No block stopped working and no row was missed, so no crossing was added to
the sign-off corners. READY comes one clock cycle later at ss_hot and
ff_cold than at tt (3.55 against 3.45 us); where in the wake sequence the
cycle is added was not traced.
