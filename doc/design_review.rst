.. ---------------------------------------------------------------------------
.. design_review.rst -- review findings and the tests that cover them
.. ---------------------------------------------------------------------------

=====================
refbuf design review
=====================

1. Findings on the plan
=======================

The plan was read against the requirements, and each fault below was shown
with a concrete case before any circuit was drawn. The table gives the
failing case, its severity, the fix taken and the test or run that covers
it, with whether that test exists in the project yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 20 7

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - A SAR trial at ss_cold or ff_hot with VIN 0.3 V and 6.3 pF on the
       output cannot cross VIN before STROBE when the previous trial left
       the output at a rail, so the previous decision wins.
     - serious
     - sw_out keeps the load off the amplifier while CAL is high. sw_rst
       closes the output stage on itself (v1 to v2) in the first cycle of
       every bit (first built as v1 to the mirror's diode node, see D1),
       and the latch reads VO, a tap that follows the output stage through
       0.39 pF and is held at VIN during RST, so the decision does not
       depend on the level that the reset leaves or on the previous rail.
     - calpath prints decide_mv at both ends of the input range, held at
       0.15 mV by the project row decide.
     - yes
   * - R2
     - A sign-only SAR leaves up to a full step, so a 0.42 mV residual stays
       at a 0.43 mV step.
     - serious
     - A half-step cell is steered one way during the search and the other
       way afterwards, so the kept code rounds.
     - Model cases at (k + 0.05) and (k + 0.95) steps, and the logic bench
       against round(offset/step).
     - no
   * - R3
     - At ff_hot and VIN 0.3 V the input pair has almost no drain-source
       voltage and the first-stage gain collapses.
     - serious
     - The pair's n-well is on VDDA, and the tail is sized for 0.12 V of
       saturation voltage at VIN 0.75 V and ss_cold.
     - loop prints a0_db at both ends of the input range (project row
       loop_gain, 60 dB), and trim runs at both ends.
     - yes
   * - R4
     - A probe at VOUT inside the amplifier measured no loop, and one at the
       M5 drain cut the Miller loop.
     - serious
     - refbuf_ota has an INN port, sw_fb and sw_cal are the own cell
       refbuf_cal, and the loop bench puts Tian's probe between VOUT and
       refbuf_cal.
     - operating (configuration refbuf_devices) prints ugb_ratio, ugb_mhz
       over gm1/(2 pi Cc) from the operating point, held within 10% at tt
       by the project row ugb_hand. The planted fault fault_no_rc shorts Rc
       in the schematic and the layout and must fail pm.
     - yes
   * - R5
     - A supply ramp with EN high runs the calibration on a dead amplifier
       and keeps a code of 000000 or 111111.
     - serious
     - refbuf_bias gives OK once its current is established and VDDA is
       above about 1.45 V, and the sequencer is reset while EN or OK is low.
     - startup runs the whole circuit with EN high through the ramp at 1 us
       and 100 us and prints ready_early (project row 0) and offset_mv
       (project row 1.5 mV). The Icarus reset case is not built yet.
     - partly
   * - R6
     - Sleep forces the DAC's VGS/R loop into its zero-current state, and
       without a start-up the trim range falls to 3 to 4.5 mV at ss_cold.
     - serious
     - The DAC reference has its own start-up.
     - startup prints ib_pct as the lower of the beta-multiplier and
       DAC-reference currents. The planted fault fault_dac_startup removes
       the start-up and must fail the project row dacref_wake, three short
       wakes of the bias, DAC and amplifier (refbuf design failures, 11.4).
     - yes
   * - R7
     - At ss_cold and 6 pF the bandwidth margin is 2 to 17%, not 20%, and
       Rc from 1/RB is wrong because gm times RB is about 0.73.
     - serious
     - Cc is 1.25 pF, Rc comes from the simulated gm5, and the budget
       starts from ss_cold.
     - The ugb row at ss_cold, and operating (configuration
       refbuf_devices) prints ib_ua and gmrb at every corner (stretch rows
       core_current and core_gm_rb).
     - yes
   * - R8
     - The model took nominal DAC steps, so a 6% unit spread passed.
     - serious
     - Units of at least 13 um2 as pfet_01v8, and each model draw takes one
       seed's measured steps.
     - trim prints step_err_mv, held over 30 samples by the stretch row
       trim_step_error. The model and its planted fault are not built yet.
     - partly
   * - R9
     - A regular-threshold PMOS latch pair has 0.87 V of VSG against a
       1.19 V threshold at ss_cold, 1.62 V and VIN 0.75 V.
     - moderate
     - The latch input pair is pfet_01v8_lvt.
     - A latch block run at ss_cold, 1.62 V, INN 0.75 V, and the ss_cold
       wake at VIN 0.75 V.
     - yes
   * - R10
     - Mirror flicker at 100 kHz was left out, and a mirror large enough to
       cure it costs phase margin at ff_hot.
     - moderate
     - The noise budget adds flicker and DAC shot noise, and the mirror is
       sized from flicker, its pole and its VGS together.
     - noise_split (configuration refbuf_devices) prints the pair, mirror,
       DAC and resistor contributions; the pm row at ff_hot and 6 pF.
     - yes

2. Findings of the second reading
=================================

A second reading of the plan raised the cases below. Each is entered with
what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 36 22

   * - Case
     - Failing case
     - Action
     - Test or run
   * - S1
     - At ss_cold with VIN 0.75 V, a 100 us ramp with EN high starts the
       search at 1.46 to 1.49 V of VDDA, where the tail has no headroom,
       and READY keeps the bad code.
     - The sequencer holds off the calibration after a power-up. A shift
       register fills while EN is high and OK is low, which a wake never
       does for long, and when it is full the sequence waits before the
       search.
     - startup rows ready_early and startup_offset at VIN 0.3 and 0.75 V,
       both supply ramps and every corner; offset_mv is read after each
       READY of the run, the first being after the ramp itself.
   * - S2
     - The trim search can start while the DAC reference is still charging
       its gate line, so the kept code is scaled by a low step.
     - A boost pulls the DAC's gate line until a replica carries about a
       third of its current, so the unit currents are within 0.62% of their
       final values 0.5 us after ON at seven corners (block run). OK was
       not made to wait for the DAC reference.
     - startup prints ib_pct, the lower of the bias and DAC-reference
       currents, read at the first STROBE of each search and at each READY.
       The project row offset_forced runs the wake with 1.07 uA drawn
       from or fed into v1 (about 8 mV of pre-trim offset at tt) at both
       ends of the input range and every corner, held at 1.5 mV. It found
       a tap reset switch that did not conduct at ss_cold and VIN 0.75 V,
       now fixed (refbuf design failures, 6.3).
   * - S3
     - The model's offset leaves out each die's error between calibration
       and closed loop, because calpath runs without mismatch.
     - The model bench is not built yet. Its description says that calpath
       runs on the trim deck's mismatch seeds and each die's decision error
       is drawn from its own closed-loop zero.
     - pending with the model bench.
   * - S4
     - The 99.7% offset figure is evaluated only at VIN 0.3 V, the easy end
       of the input range.
     - The model bench is not built yet. Its description says that it runs
       its decks at VIN 0.3 and 0.75 V, draws 1000 dies at each, and prints
       the worse figure.
     - pending with the model bench.

3. Findings on the first landing
================================

The landed netlists were read against the kit's mismatch coefficients and
the figures of the sign-off run. The table gives each case with its
severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The latch pair (W = 2 um, L = 0.35 um) varies by about 23 mV, which
       the gain of about 230 over one trial turns into about 0.1 mV of
       decision error, and the reset to the mirror's diode node left the
       M5/mirror and M6/tail mismatch in every decision. 3 of 12 dies at
       tt decided correctly only from 0.10 or 0.15 mV.
     - serious
     - sw_rst closes the output stage on itself, the latch pair is eight
       times larger, sw_rst is of minimum size, and calpath finds each
       die's trip point by bisection. The 3-sigma figure is still above
       0.15 mV after these three attempts (refbuf design failures, 8.3).
     - Project row decide_spread: calpath over 10 mismatch samples at tt,
       VIN 0.3 and 0.75 V, 3-sigma figure at most 0.15 mV. Listed as open
       with its figure.
   * - D2
     - The pre-trim sigma of 3.49 mV left the smallest trim range
       (10.43 mV at ss_cold) 2.99 sigma wide.
     - serious
     - The mirror, which gave 3.3 mV of the spread, is four core units a
       side in two series pairs, so its W/L and density stay those of M5.
     - Stretch rows offset_pretrim (tt), offset_pretrim_cold and
       offset_pretrim_hot over 30 samples, and the README's table of
       sigma, range and ratio per corner (at least 4.3).
   * - D3
     - calpath needs a fine time step for the latch while the wake runs at
       the default step.
     - moderate
     - None needed: the kept codes and offsets agree.
     - The wake at ss_cold and ff_hot with 4 mismatch samples, default step
       against 0.2 ns (refbuf design failures, 8.4).
   * - D4
     - The loop bench printed gm times RB of the core, not gm5 times Rc,
       and Rc is 14.6/gm5 against (1 + CL/Cc) = 4 to 6 in the formula.
     - moderate
     - The configuration refbuf_devices prints gm5_rc, the zero and the
       three poles from the operating point at every corner. The note on
       compensation derives Rc with C1 included and shows the phase margin
       against Rc.
     - Stretch rows gm5_rc and third_pole; refbuf compensation and
       tracking, sections 2 and 3.
   * - D5
     - The corners that cross the ranges had not been run.
     - moderate
     - Each block's shortest bench was run once, outside CI, at ss 125 C
       1.62 V, ff -40 C 1.62 V and tt with passives high and low
       (`make crossings`).
     - refbuf crossings, a record of that run.
   * - D6
     - At ss_cold OK rose at 1.524 V mean, 36 mV sigma, so some dies never
       calibrated at 1.62 V.
     - serious
     - Pull-down limit three times the pull-up, sense units doubled
       (refbuf design failures, 14.1).
     - Rows ok_level and ok_current of refbuf_bias.

4. Findings on the model
========================

The plan for the model was read against the CPU budget of the model bench
and the statistics of its figure. The table gives each case with its
severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - 30 samples of the 64-code trim deck at both inputs take about 25
       minutes of CPU a corner, and 60 calibration-path runs about 115
       minutes, against 5 minutes a corner. Two planted faults rerun the
       model at every corner.
     - serious
     - Each sample's DAC is taken from a few operating points (code 32,
       each bit flipped, the half-step cell), and its decision error from
       three short trials and a latch-offset ramp. The superposition is
       held against the 64-code sweep on three samples.
     - `make dac_superposition`, recorded in refbuf design failures,
       section 10.5. The CPU seconds of each corner are written to
       model.log and given in the README.
   * - M2
     - 1000 draws over 30 samples reuse each sample about 33 times, so the
       99.7% point is the worst of 30 dies, near the 97% point.
     - serious
     - The spreads (pre-trim offset, unit current, step, half step and the
       two trip points) are fitted from the samples, and 1000 independent
       dies are drawn from them with a fixed seed.
     - Known-answer case: unit Gaussians give a 99.7% figure of 2.97
       within 0.1 (tests/cases/test_model.py).
   * - M3
     - The decks default to VIN 0.3 V, where the trial gain and the trim
       step differ from VIN 0.75 V.
     - moderate
     - Every sample is simulated at both inputs and 1000 dies are drawn at
       each. The worse 99.7% figure is printed.
     - Row offset_model at every corner.

5. Findings on the sign-off cost, the second load range and the model
=====================================================================

The plan for the second load range, the drawn periphery and the sign-off
cost was read against the landed cells and the logs of a clean-clone CI
run, and the drawn core, the model and the make targets were read as they
stood. The table gives each case with its severity, the fix and the test or
run that covers it. L2 to L4 and M4 belong to the second load range, and
their tests came with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The sign-off took 198 CPU-minutes and 43.6 minutes on 8 cores, and
       the second load range and the drawn periphery would take it past
       CI's 120 minutes on a machine of 2 cores.
     - serious
     - Each planted fault aims at the shortest bench that its slip moves:
       the DAC start-up fault at a short DAC-reference row after wakes,
       the DAC unit fault at the trim step, and only the sw_rst fault
       reruns the model. Rows whose conditions are written alike share
       their runs. The supply-ramp, calibration-path and model benches
       run fewer or shorter simulations at the same time step.
     - The README's cost table and its three recorded figures: .ci/run on
       a clean clone of commit fdc1247 took 108.4 CPU-minutes and 22.9
       minutes on 8 cores, and 57.9 minutes (106.7 CPU-minutes) pinned to
       two cores.
   * - L2
     - RANGE taken at the first clock edge after ON would switch the extra
       M6 gates onto PB while the bias starts and drop the beta
       multiplier into its zero-current state.
     - minor
     - RNG follows RANGE while EN is low and freezes when EN rises.
     - Covered: the rows range_change_time, range_change_settled,
       range_change_offset and range_change_kick run two wakes with RANGE
       changed between them in both directions at ss_cold and ff_hot
       (bench wake_range), and the sequencer testbench checks RNG against
       RANGE in sleep, in the bias start, in the search, in READY and at
       power-up with EN high (row logic_bench).
   * - L3
     - The extra M5 gates on v1 lower the trial gain from about 230 to
       about 130, which nearly doubles the latch's share of the decision.
     - minor
     - Park the extra units during the search, or carry the larger term.
     - Covered: the extra units stay on, and each reset lasts two cycles in
       range 1 (refbuf design failures, section 13.1). Row decide_range1
       runs the calibration path in range 1 at both ends of VIN and every
       corner.
   * - L4
     - The two-pole formulas read range 0 up to 12 degrees high at
       ff_hot, more than range 1's margin.
     - minor
     - Rc for range 1 from a loop-bench sweep of its length at 8 and
       12 pF, with the third pole and gm1·Rc beside the phase margin.
     - Covered: the range-1 tables and the sweep of Rc's length in refbuf
       compensation and tracking, section 4, and the rows pm_range1 and
       ugb_range1 on the extracted amplifier.
   * - M4
     - The model's loop fit returns a zero of 45 MHz to 2.8e17 Hz where
       the circuit's Rc zero is 19 to 32 MHz.
     - minor
     - Take the zero from the circuit at the corner and fit the rest.
     - Partly covered: the model log prints the circuit's zero, from its
       own gm5, Rc and Cc runs, beside the compensation note's value and
       the settling time with that zero held. The model still settles with
       its free fit, because the held zero put range 0 outside 15%, and
       settle_agree_range1 is unmet after three attempts (refbuf design
       failures, section 13.4).
   * - M5
     - The model's 30 pre-trim samples gave 2.06 to 2.20 mV of sigma
       against 2.49 to 2.55 mV from the mismatch bench, because they were
       other dies.
     - minor
     - The model simulates the mismatch bench's own circuit with the
       seeds of its samples (1 to 30, read from the mismatch rows), and
       its eight calibration dies are the first eight of them.
     - The model log's sigma beside the mismatch rows' figure at every
       corner (README, section 5), and the pytest case on the seed list.
   * - N1
     - `make wake` on a fresh clone stopped with no GDS, because the
       target built the sequencer but not the layouts.
     - serious
     - Every target that simulates builds the sequencer and the layouts
       it needs. `make plots` names the sign-off run that it reads.
     - Each README command run once on a fresh clone (README, section 8).

6. Findings on the reference tap
================================

A wake on the extracted core was read with the tap's waveform beside the
switch controls, and the plan for a quiet tap was then read against the
landed cells, the sequencer and the measured events. The table gives each
case with its severity, the fix as built and the test or run that covers
it. The fixes differ from the plan where the plan's own fix failed in
simulation (refbuf design failures, section 12).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - Each reset tied VO, which had followed v2 up to 1.4 V, to INN and so
       to the tap, and moved VIN by up to +323 mV at tt (+288 mV at
       ss_cold). The latch's second input was the VIN pin.
     - serious
     - RST ties VO to v2, and the latch compares VO with a capacitor
       matched to Cs that RST ties to VO. Nothing of the sampling network
       reaches INN, and VO stays inside the rails.
     - The project row vin_kick (at most 50 mV) and its stretch row (at
       most 20 mV) on every wake run, every corner, both loads and both
       ends of VIN; decide and decide_spread.
   * - T1
     - The first reset brought v2 to its self-biased level with VO still
       near VIN, so the first trial of every wake dumped 70 to 125 mV.
     - serious
     - VO is never tied to the tap, so no precharge is needed. RST rises
       with CAL, gated by the CAL line, so the output stage is reset from
       the moment sw_out has opened.
     - vin_kick at both ends of VIN and every corner.
   * - T2
     - The CAL edges alone exceeded 50 mV: sw_cal and sw_fb switched on the
       loaded CAL lines with skewed halves and overlapped, and the last
       STROBE fell with CAL.
     - serious
     - sw_cal and sw_fb have their own drivers through a break-before-make
       pair of NOR gates, with half-size dummies on the INN side of sw_fb
       and quarter-size dummies on the tap side of sw_cal. The latch no
       longer touches the tap, so the last STROBE falling with CAL moves
       only VO and the reference capacitor.
     - vin_kick, with the charge of the largest event printed
       (vin_kick_fc).
   * - T3
     - The latch kicked the VIN pin by 19 to 43 mV at each STROBE.
     - minor
     - The latch's reference input is a floating capacitor held at v2's
       reset level; both inputs float through STROBE.
     - vin_kick_stretch; decide_spread.
   * - T4
     - Opening sw_rst as the VO switch closes would let v2 move while VO is
       tied to the tap.
     - serious if built without
     - VO and the reference capacitor are tied to v2 for the whole of RST
       and open with sw_rst, so they hold v2's reset level. No phase of
       the reset reaches the tap. The calpath bench drives the same RST.
     - decide at every corner and decide_spread, on the extracted core.
   * - T5
     - A capacitor at VIN would meet the peak by spreading the same charge.
       A window from EN to READY has no end in a wake cut short and leaves
       out sleep entry.
     - minor
     - No capacitor is added at VIN. The charge of the largest event is
       printed, and the window ends at READY or at EN falling.
     - `make tap_events`: a wake at ss_cold cut by EN in the third trial,
       a second wake and a sleep entry, recorded in the README.
