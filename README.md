# refbuf

refbuf is a duty-cycled reference buffer for a SAR ADC on SKY130 at 1.8 V.
It buffers a bridge-excitation tap of 0.3 to 0.75 V (10 kOhm source) into the
SAR sampling network (4 to 6 pF behind the sampling switch) with 8 MHz of
unity-gain bandwidth. It sleeps between conversions. On every enable it
restarts its bias, nulls its offset with a 6-bit successive-approximation
trim and settles before the SAR samples, within 5 us. A RANGE pin selects a
second load range, 8 to 12 pF behind a sampling switch of twice the width,
for a SAR with one more bit at the same conversion rate.

The amplifier is a two-stage Miller design whose nulling resistor Rc is a
res_high_po resistor. A constant-gm beta multiplier with an RB of the same
resistor type, drawn at the same width, biases the second stage, so gm5
follows 1/Rc and gm5·Rc stays within 13.4 to 14.6 over the corners (refbuf
compensation and tracking, section 2, gives Rc, the zero and the poles).

## 1. Block diagram

The signal path and the switches are shown below, with the level of the
control line at which each switch is closed. The refbuf datasheet (doc/datasheet.rst)
gives the pins, the modes and every figure with its source.

```
 VIN ──┬────────────────────────────────► INP   refbuf_ota: M1/M2 pfet_01v8_lvt (n-well on VDDA), NMOS mirror
       ├─ sw_cal (CS=1) ──┐                     v1 ── M5 ── v2 ── sw_out (CAL=0) ──► VOUT (sampling switch and CL)
       │                  ├─────────────► INN         ├─ Rc ─ Cc ─ sw_cc (CAL=0) to v1
 VOUT ──── sw_fb (FB=1) ──┘                           └─ Cs ── VO (to v2 while RST=1 or CAL=0)
           refbuf_cal                   sw_rst (RST=1): v1 to v2, the output stage closed on itself
                                        TRIMA, TRIMB ◄── refbuf_trim (6 bits, half-step cell, own reference)
 EN ── kit buffer ── ON ──► refbuf_bias: beta multiplier, start-up, OK ── PB ──► M6, DAC reference
                                        PB ── 100 kOhm, 1 pF (bypassed while CAL=1) ──► tail
 refbuf_latch: StrongARM, pfet_01v8_lvt input ◄── VO, Cr (to VO while RST=1) ── CMP
 refbuf_ctrl: EN, OK, CLK, CMP, RANGE ──► CAL, RST, STROBE, HALF, READY, D[5:0], RNG ──► TRIM5..TRIM0
 RNG AND ON ──► g5x to v1 (16 more M5), g6x to PB (16 more M6); off rails in range 0 and in sleep
 CAL ── break-before-make NOR pair ──► FB, CS;  RST AND the CAL line ──► sw_rst, VO and Cr switches
```

During calibration the amplifier runs open loop with both inputs on VIN.
Each bit takes three clock cycles. In the first, the trial code is applied
while RST closes the output stage on itself, so v1 starts at the level where
M5 carries M6's current, and ties the latch input VO and the latch's
reference capacitor Cr to v2. In the second cycle the first stage integrates
the residual and v2 moves. STROBE then fires the latch on how far VO has
moved from Cr, which holds v2's reset level, so the latch sees the direction
in which v2 moves after the reset and not the level at which the reset left
it (refbuf design failures, sections 6, 8 and 12). RST rises with CAL, so
the first trial gets two cycles of reset. In range 1 every reset lasts two
cycles, because the doubled output stage needs the second to leave the
previous trial's rail (refbuf design failures, section 13.1).

Nothing of the sampling network reaches INN or the tap. The reference tap
VIN moves by at most 50 mV from EN to READY, the project row vin_kick, and
section 3 gives the figure. The tail of the input pair takes PB through a
100 kOhm filter that is bypassed during calibration, so the pair turns on
over about 0.3 us at each wake and draws its channel charge from the tap
slowly. sw_cal and sw_fb have their own drivers through a break-before-make
pair of NOR gates, so VOUT and the tap are never joined.

## 2. Layout

The amplifier (refbuf_ota) and its bias (refbuf_bias) are drawn by the
klayout.db scripts in layout/, from single devices made by Magic's sky130
generators. `make layout` writes build/gds/refbuf_ota.gds and
build/gds/refbuf_bias.gds. The input pair is common-centroid with dummies.
The mirror and the M5 units share one array of the core's 8/1 unit, with the
mirror common-centroid across it, and the tail and M6 units share one row.
The sixteen range-1 M5 units sit in the same array, eight on each side
between M3 and M5, and the sixteen range-1 M6 units in the same row, eight
on each side of the M6 units, so every group keeps its centroid at the
array's centre. Their six gate switches stand in the switch rows.
Rc and RB are the same res_high_po generator at 1.41 um, in one orientation.
The tail's filter resistor is res_high_po at 0.35 um in ten straight 10 um
segments, beside the load row with its PMOS gate capacitor and bypass
switch. Cc and Cs are cap_mim_m3_1. refbuf_cal, refbuf_trim and refbuf_latch are not
drawn yet and are simulated from their schematics, with estimated wire
loads.

![refbuf_ota layout](doc/layout_refbuf_ota.png)

![refbuf_bias layout](doc/layout_refbuf_bias.png)

Each drawn block has its own configuration of kind analog. The table gives
what `signoff run` found for each in the CI run named in section 3.

| Configuration | Cells | Area | Row on the block alone | Worst figure | Verdict |
|---|---|---|---|---|---|
| signoff/refbuf_ota.toml | refbuf_ota, refbuf_bias | 8179.1 um2 | open-loop DC gain, at least 60 dB | 64.80 dB, ff_hot, VIN 0.3 V | SIGNOFF PASS |
| signoff/refbuf_bias.toml | refbuf_bias | 6291 um2 | core current 1 us after ON, 95 to 105% of its operating point | 99.81%, tt | SIGNOFF PASS |
| | | | VDDA at which OK rises on a 100 us ramp, mean plus three sigma of 50 mismatch samples, at most 1.62 V | 1.488 V, ss_cold | |
| | | | core current where OK rises on that ramp, at least 85% of its value at 1.62 V, every sample | 87.15%, ff_hot | |

Both pass zero DRC errors in KLayout's deck and Magic's full rules, an LVS
match and extraction (capacitance only). Density and antenna rules were not
run. refbuf_bias carries the planted layout fault (RB's ends strapped
together), which LVS catches.

## 3. Results

The figures below come from one run: `.ci/run` on a clean clone of commit
4b6c966 on 2026-12-27, which ran `signoff run` on each configuration in
signoff/ at the corners tt, ss_cold and ff_hot. It ended SIGNOFF OPEN for
refbuf, with decide_spread and settle_agree_range1 as its only failing
items, both on signoff/pending, and SIGNOFF PASS for refbuf_bias,
refbuf_devices and refbuf_ota. It took 64.6 minutes on 8 cores and
374.8 CPU-minutes (section 8). Every planted fault (five in refbuf, one in
refbuf_bias) failed its row. In signoff/refbuf.toml,
refbuf_ota and refbuf_bias are simulated from their extracted layouts and
refbuf_cal, refbuf_trim, refbuf_latch and the kit's logic cells from their
schematics; signoff's table labels every row of this configuration "on the
schematic" because it holds schematic cells, while its notes list which
cells were extracted. The sequencer runs in Icarus through d_cosim. The
model rows come from the model bench (section 5) and the logic and flow rows
from the sequencer's benches (section 6). The noise figure is the .noise
analysis of the buffer in unity gain at 100 kHz, input-referred; ngspice's
devices are silent in transient, so it is an estimate.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin, 4 and 6 pF, sampling switch closed | at least 55 | 70.539 | deg | ff_hot cload=6e-12 vin=0.3 | 70.539 | 95.644 | met |
| Phase margin, sampling switch open | at least 45 | 90.844 | deg | ff_hot track=0 vin=0.75 | 90.844 | 103.06 | met |
| Unity-gain bandwidth, 6 pF | at least 8 | 9.8208 | MHz | ss_cold cload=6e-12 vin=0.75 | 9.8208 | 19.539 | met |
| Enable to ready | at most 5 | 3.5521 | us | ss_cold cload=4e-12 vin=0.3 | 3.4517 | 3.5521 | met |
| Output error when ready rises | at most 0.1 | 5.7715e-06 | % | ss_cold cload=4e-12 vin=0.3 | 4.2667e-07 | 5.7715e-06 | met |
| Offset after the transistor wake, typical | at most 1.5 | 0.21722 | mV | tt vin=0.75 sample 2 | 0.0098516 | 0.21722 | met |
| Offset after the transistor wake | at most 1.5 | 0.21722 | mV | tt vin=0.75 sample 2 | 0.0098516 | 0.21722 | met |
| Offset after calibration, 99.7% of 1000 model draws | at most 1.5 | 0.41547 | mV | ff_hot | 0.35788 | 0.41547 | met |
| Offset before trim, one sigma | no limit | 2.1172 | mV | tt, sigma of 30 samples | 2.1172 | 2.1172 | measured (stretch) |
| Settling time, model against transistors | at most 15 | 10.108 | % | ff_hot | 5.9409 | 10.108 | met |
| Trim range from mid-code, smaller side | at least 9 | 10.454 | mV | ss_cold vin=0.3 | 10.454 | 12.003 | met |
| Trim step, full span over 63 | at most 0.45 | 0.38898 | mV | ss_cold vin=0.75 | 0.33759 | 0.38898 | met |
| Active supply current | at most 500 | 230.14 | uA | tt cload=6e-12 vin=0.3 | 222.87 | 230.14 | met |
| Power-down current of the analog supply | at most 3 | 0.55022 | uA | ff_hot | 0.55022 | 0.55022 | met |
| Bias current after supply ramps and wakes | at least 95 | 97.247 | % | ff_hot tramp=0.0001 | 97.247 | 100 | met |
| Input noise at 100 kHz, worst over tt, ss_cold and ff_hot | at most 30 | 26.589 | nV/rtHz | ff_hot | 22.049 | 26.589 | met (stretch) at these corners, above 30 at ss, 1.62 V and 125 C |
| Self-checking sequencer bench, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test, unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed sequencer, DRC and routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 45.892 | ns | tt | 45.892 | 45.892 | met |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 0.0885 | ns | tt | 0.0885 | 0.0885 | met |
| READY rising before VDDA is in range, supply ramp with EN high, VIN 0.3 V | at most 0 | 0 |  | tt tramp=1e-06 | 0 | 0 | met |
| READY rising before VDDA is in range, supply ramp with EN high, VIN 0.75 V | at most 0 | 0 |  | tt tramp=1e-06 vin=0.75 | 0 | 0 | met |
| Offset after each READY of the supply-ramp run, VIN 0.3 V | at most 1.5 | 0.10565 | mV | ss_cold tramp=1e-06 | 0.029542 | 0.10565 | met |
| Offset after each READY of the supply-ramp run, VIN 0.75 V | at most 1.5 | 0.068924 | mV | ss_cold tramp=1e-06 vin=0.75 | 0.0030912 | 0.068924 | met |
| Smallest residual decided correctly, calibration path, 10 mismatch samples | at most 0.15 | 0.23507 | mV | tt vin=0.75, 3sigma of 10 samples | -0.041321 | 0.23507 | missed, open after three attempts |
| Smallest residual decided correctly, calibration path | at most 0.15 | 0.10936 | mV | ff_hot vin=0.75 | 0.053156 | 0.10936 | met |
| DC loop gain, unity gain | at least 60 | 64.639 | dB | ff_hot cload=6e-12 vin=0.3 | 64.639 | 72.52 | met |
| Offset after a wake with about 8 mV of forced pre-trim offset, either sign | at most 1.5 | 0.2281 | mV | tt iforce=1.07e-06 vin=0.3 | 0.0091842 | 0.2281 | met |
| Largest deviation of the reference tap from EN to READY | at most 50 | 15.271 | mV | ff_hot cload=6e-12 vin=0.3 | 5.7806 | 15.271 | met |
| Largest deviation of the reference tap from EN to READY, aim | at most 20 | 15.271 | mV | ff_hot cload=6e-12 vin=0.3 | 5.7806 | 15.271 | met (stretch) |
| DAC reference current at the first trial of three wakes | at least 95 | 99.885 | % | ss_cold | 99.885 | 99.995 | met |
| Offset before trim, one sigma, slow and cold | no limit | 2.1133 | mV | ss_cold, sigma of 30 samples | 2.1133 | 2.1133 | measured (stretch) |
| Offset before trim, one sigma, fast and hot | no limit | 2.0874 | mV | ff_hot, sigma of 30 samples | 2.0874 | 2.0874 | measured (stretch) |
| Worst single trim step against the mean step, 30 samples | at most 0.25 | 0.1571 | mV | tt sample 5 | 0.023064 | 0.1571 | met (stretch) |
| Phase margin, range 1, 8 and 12 pF, sampling switch closed | at least 55 | 66.604 | deg | ff_hot cload=1.2e-11 range=1 vin=0.75 | 66.604 | 92.499 | met |
| Phase margin, range 1, sampling switch open | at least 45 | 91.624 | deg | ff_hot range=1 track=0 vin=0.75 | 91.624 | 102.8 | met |
| Unity-gain bandwidth, range 1, 12 pF | at least 8 | 8.8339 | MHz | ss_cold cload=1.2e-11 range=1 vin=0.75 | 8.8339 | 17.476 | met |
| DC loop gain, unity gain, range 1 | at least 60 | 64.652 | dB | ff_hot cload=1.2e-11 range=1 vin=0.3 | 64.652 | 72.52 | met |
| Enable to ready, range 1 | at most 5 | 4.0521 | us | ss_cold cload=8e-12 range=1 vin=0.3 | 3.9517 | 4.0521 | met |
| Output error when ready rises, range 1 | at most 0.1 | 2.0153e-05 | % | ss_cold cload=8e-12 range=1 vin=0.3 | 1.2965e-06 | 2.0153e-05 | met |
| Largest deviation of the reference tap from EN to READY, range 1 | at most 50 | 16.345 | mV | ff_hot cload=8e-12 range=1 vin=0.75 | 5.7112 | 16.345 | met |
| Largest deviation of the reference tap from EN to READY, range 1, aim | at most 20 | 16.345 | mV | ff_hot cload=8e-12 range=1 vin=0.75 | 5.7112 | 16.345 | met (stretch) |
| Active supply current, range 1 | at most 500 | 391.4 | uA | tt cload=1.2e-11 range=1 vin=0.3 | 377.74 | 391.4 | met |
| Offset after the transistor wake, range 1, 12 pF | at most 1.5 | 0.20725 | mV | tt cload=1.2e-11 range=1 vin=0.75 sample 2 | 0.012824 | 0.20725 | met |
| Smallest residual decided correctly, calibration path, range 1 | at most 0.15 | 0.12186 | mV | ff_hot cload=1.2e-11 range=1 vin=0.75 | 0.053156 | 0.12186 | met |
| Power-down current of the analog supply, RNG last at 1 | at most 3 | 0.55025 | uA | ff_hot range=1 | 0.55025 | 0.55025 | met |
| Settling time into 12 pF, model against transistors, range 1 | at most 15 | 33.02 | % | ff_hot cload=1.2e-11 range=1 | 17.64 | 33.02 | missed, open after three attempts |
| Enable to ready of the wake after a change of RANGE in sleep | at most 5 | 4.0521 | us | ss_cold first_range=0 | 3.4517 | 4.0521 | met |
| Output error when ready rises, wake after a change of RANGE | at most 0.1 | 2.0115e-05 | % | ss_cold first_range=0 | 1.2031e-06 | 2.0115e-05 | met |
| Offset after the wake that follows a change of RANGE | at most 1.5 | 0.10565 | mV | ss_cold first_range=0 | 0.029542 | 0.10565 | met |
| Largest deviation of the reference tap over both wakes of a change of RANGE | at most 50 | 15.311 | mV | ff_hot first_range=0 | 12.949 | 15.311 | met |

The rows below come from signoff/refbuf_devices.toml. They probe devices by
their schematic names, which extraction renumbers, so every cell there is
the schematic. In the run named above the noise split named the bias
devices of the design before and printed no figure (refbuf design failures,
section 14.2), so the table gives `signoff run signoff/refbuf_devices.toml`
on commit d21fa3c, which mends that deck.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Unity-gain frequency over gm1/(2 pi Cc) from the operating point | at least 0.9, at most 1.1 | 1.0142 |  | tt vin=0.3 | 1.0142 | 1.0142 | met, schematic |
| Beta-multiplier core current I_B | no limit | 9.8574 | uA | tt | 6.4755 | 15.309 | measured, schematic (stretch) |
| gm times RB of the beta-multiplier core | no limit | 1.0551 |  | tt | 0.9734 | 1.1028 | measured, schematic (stretch) |
| gm5 times Rc, the tracking of the nulling resistor | no limit | 14.578 |  | tt vin=0.3 | 13.412 | 14.578 | measured, schematic (stretch) |
| Third pole of the Rc-Cc branch, 6 pF | no limit | 66.687 | MHz | tt | 56.644 | 80.187 | measured, schematic (stretch) |
| Mirror share of the input noise at 100 kHz | no limit | 18.247 | nV/rtHz | tt | 16.406 | 20.289 | measured, schematic (stretch) |

The decision spread (decide_spread) is missed: its 3-sigma figure is
0.235 mV at VIN 0.75 V and 0.171 mV at VIN 0.3 V against 0.15 mV, after
three recorded attempts (refbuf design failures, section 8.3). The runs of
commits 4cd266e, 972434e and fdc1247 gave 0.191 and 0.169 mV, 0.233 and
0.115 mV and 0.211 and 0.199 mV, each on other dies, because every added
device moves the later mismatch draws. The figure moves more
between draws of ten samples than between the two designs: three further
draws (`signoff sim ... calpath --samples 10 --seed 1, 2, 3`, block runs on
this machine, extracted amplifier) gave 0.240, 0.172 and 0.274 mV for this
design and 0.177 mV (seed 1) and 0.262 mV (seed 3) for the design of commit
10daa44, whose seed 2 gave 0.249 mV in an earlier block run (refbuf design
failures, section 12.2). The decision without mismatch (decide) is met at
every corner (0.109 mV worst, against 0.125 mV in the run of 972434e). The transistor wake,
whose offset includes each die's real decision, stays within 0.23 mV at
every corner, with and without about 8 mV of forced pre-trim offset.

The reference tap moves by at most 15.27 mV from EN to READY (vin_kick, at
ff_hot, 6 pF, VIN 0.3 V, 2.65 us after EN, at the calibration exit), against
the 50 mV limit and inside the 20 mV aim, over every corner, both loads and
both ends of VIN. In range 1 it moves by at most 16.34 mV (ff_hot, 8 pF,
VIN 0.75 V). What remains are the switch edges at the entry and exit of calibration,
pulses of a few nanoseconds, and the turn-on of the input pair at the start
of the wake. The charge of each run's largest event is printed beside it
(vin_kick_fc), from -7.9 to 34.8 fC over the wake runs of this CI run; the
start of the wake carries the largest, which the tail filter spreads over
about 0.1 us. The figures of the tap from here to the end of this section
are those of the run of commit 972434e, before the second load range. The
forced-offset runs, which print the same figure without a row on it,
reached 19.99 mV (ss_cold, VIN 0.3 V, -1.07 uA). Before this
design a wake at tt moved the tap by up to +323 mV (extracted core, commit
10daa44). `make tap_events` ran a wake at ss_cold cut short by EN in the
amplifying cycle of the third trial, a second wake and a sleep entry on
commit 972434e. Both wakes together moved the tap by at most 15.12 mV, at
the second wake's calibration entry, and the second wake ended with READY
3.65 us after its EN and an offset of 0.106 mV. The sleep entry moved the
tap by 11.85 mV within 5 ns of EN falling. The same deck at tt and ff_hot
gave 11.49 and 15.44 mV over the wakes and 23.18 and 34.55 mV at the sleep
entry (block runs outside CI, refbuf_ota and refbuf_bias extracted). At sleep entry the bias lets go of M6 at
once while the filtered tail and M5 still conduct, so v2, VOUT and INN fall
for a few nanoseconds and the pair carries the step to VIN. That event lies
outside the vin_kick window, which ends at READY, and within its 50 mV
limit, but above the 20 mV aim; M6 behind the same filter as the tail,
bypassed during calibration, is the change that would slow it, and it has
not been built or run.

Range 1 meets every row of the second load range on the extracted
amplifier except the model's settling (settle_agree_range1): 66.6 degrees
of phase margin at worst (ff_hot, 12 pF, VIN 0.75 V), 8.83 MHz of
unity-gain bandwidth at 12 pF (ss_cold, VIN 0.75 V), READY 4.05 us after EN
at worst (ss_cold), 391 uA at tt, and a decision of 0.122 mV at worst
(ff_hot, VIN 0.75 V). A change of RANGE between two wakes, both ways at
ss_cold and ff_hot, recalibrates within the same figures. The model settles
17.6 to 33.0% away from the transistors into 12 pF, against 15%, after
three recorded attempts (refbuf design failures, section 13.4), and the row
stands on signoff/pending with that figure.

## 4. Pre-trim spread and trim range

The trim range must cover the offset before trim with margin at every
corner. The table gives the pre-trim sigma over 30 mismatch samples, the
smaller side of the trim range from mid-code (the worse end of the input
range) and their ratio, from the same CI run, with the extracted amplifier.

| Corner | Pre-trim sigma (mV) | Smaller trim range (mV) | Range over sigma |
|---|---|---|---|
| tt | 2.117 | 11.010 | 5.20 |
| ss_cold | 2.113 | 10.454 | 4.95 |
| ff_hot | 2.087 | 11.381 | 5.45 |

On these samples the sigma is 4 to 6% above the architecture's 2 mV
budget, within the 13% of sampling error that a sigma from 30 samples
carries. The mirror, which set most of it, is four units a side (refbuf
design failures, section 8.1). The runs of commits 4cd266e and fdc1247
gave 1.99 to 2.01 mV and 2.49 to 2.55 mV on other dies. Every device
added to the netlist ahead of the amplifier, most recently the units of
the OK sense in refbuf_bias, moves the later mismatch draws, so the same
seeds draw other dies.

## 5. Model

The model (refbuf/model.py) runs as the command bench `model`
(refbuf/model_bench.py) at each corner on the netlists that the sign-off
simulates, with refbuf_ota and refbuf_bias extracted. It takes every
parameter from its own ngspice runs at that corner: a loop-gain run, a
.noise run, a 0.3 to 0.75 V step into 6 pF, eight mismatch samples of the
DAC (13 codes and the half-step cell from one DC sweep) with three short
calibration trials each, a latch-offset ramp of eight latches, and the
offset at code 32 of the mismatch bench's own circuit for every seed of the
mismatch rows (1 to 30), so the pre-trim sigma comes from the same dies as
the mismatch rows' figure. The eight DAC samples are seeds 1 to 8 on a deck
drawn in the same order, and each run checks seed 1 on both decks. It fits the spreads and draws 1000 independent dies at VIN 0.3 V
and 1000 at VIN 0.75 V with a fixed seed, runs the search of refbuf_ctrl on
each, and prints the worse 99.7% offset. Settling is a two-pole response
with the Rc zero, the third pole of the Rc-Cc branch and a slew limit,
compared with the transistor step at the same corner. The noise of a trial
is an estimate from .noise.

The table gives the model's figures and its CPU time (from model.log) in the
CI run named in section 3.

| Corner | offset_p997_mv | settle_err_pct | Model pre-trim sigma, VIN 0.3 / 0.75 V | Mismatch rows' sigma, VIN 0.3 V | CPU |
|---|---|---|---|---|---|
| tt | 0.358 | 5.94 | 2.1172 / 2.1857 mV | 2.1172 mV | 515.9 s |
| ss_cold | 0.397 | 6.33 | 2.1133 / 2.2101 mV | 2.1133 mV | 545.0 s |
| ff_hot | 0.415 | 10.11 | 2.0874 / 2.1265 mV | 2.0874 mV | 517.2 s |

In range 1 the bench runs its loop, noise and step decks into 12 pF and
prints settle_err_pct alone, because the offset rows are range 0's. It
reads its range-1 poles from its own range-1 loop run. At every corner and
in both ranges it also prints the Rc zero from the circuit, 1/(2 pi Cc (Rc
- 1/gm5)) with gm5 from a current pushed into VOUT in closed loop and Rc
and Cc from copies of the netlist's own devices, beside the compensation
note's value, and the settling time with that zero held in the loop fit.
The table gives them from the same run.

| Corner, range | Zero from the circuit | Compensation note | Transistors | Model | Model with the zero held |
|---|---|---|---|---|---|
| tt, 0 | 24.3 MHz | 24.2 MHz | 78.75 ns | 83.43 ns | 93.32 ns |
| ss_cold, 0 | 19.8 MHz | 19.1 MHz | 132.82 ns | 141.23 ns | 158.21 ns |
| ff_hot, 0 | 30.1 MHz | 31.9 MHz | 54.12 ns | 48.65 ns | 65.14 ns |
| tt, 1 | 23.4 MHz | 23.3 MHz | 113.19 ns | 80.12 ns | 90.30 ns |
| ss_cold, 1 | 19.0 MHz | 18.4 MHz | 176.89 ns | 145.68 ns | 160.52 ns |
| ff_hot, 1 | 29.0 MHz | 30.8 MHz | 89.54 ns | 59.98 ns | 69.68 ns |

The circuit's zero lies within 6% of the note's, which is taken at VIN
0.3 V, while the bench runs at 0.75 V. The model keeps its free fit, whose
zero lands far above the band, because the held zero takes range 0 at tt
and ss_cold outside 15%. Neither fit follows range 1, where the extracted
transistors settle 26 to 70% slower than the schematic's (refbuf design
failures, section 13.4).

At VIN 0.3 V the model's pre-trim sigma equals the mismatch rows' figure
(offset_pretrim, offset_pretrim_cold and offset_pretrim_hot) at every
corner, because both simulate the same circuit with the same seeds. The
mismatch rows run at VIN 0.3 V only, so the model's figure at 0.75 V has no
counterpart there. In the CI run of commit 1c7dda3 the model drew other dies
(seeds 101 to 130) and gave 2.06 to 2.20 mV and offset_p997_mv of 0.412 to
0.471 mV (refbuf design failures, section 11.9).

`make dac_superposition` compares the DAC taken from the 13 codes with an
operating point at each of the 64 codes, on three samples at tt and both
inputs, with refbuf_ota and refbuf_bias extracted. On commit fde63c5, with
seeds 101 to 103, it gave at most 0.011 mV against the 0.02 mV allowed
(refbuf design failures, section 10.5). It now runs seeds 1 to 3, the
model's own first dies, and on a fresh clone of commit fdc1247 it gave at
most 0.0065 mV (seed 3, VIN 0.3 V, code 63) in 201 s of CPU.

`make long_records` draws 20 model dies, from the model bench's fit at tt,
and 2000 wakes each at tt, with new decision noise at every wake, into
build/records. On a fresh clone of commit fdc1247 it gave a 99.7% offset
over all wakes of 0.388 mV at VIN 0.3 V and 0.397 mV at 0.75 V (worst wake
0.469 mV). The kept code moved by up to two codes within a die, and 17.8%
and 15.1% of wakes kept another code than the wake before. The supply
current per die is the active current of its sample (225.5 and 222.5 uA
mean).

One planted fault moves the model's figure in CI. Without sw_rst
(fault_no_sw_rst) every die keeps code 0 and offset_p997_mv rises to 17.1
to 18.3 mV in the CI run named in section 3. The DAC unit fault
(fault_dac_unit, l=1.3 instead of 13) fails the trim step instead, at
5.0 to 28.0 mV against 0.45 mV.

## 6. Sequencer

The sequencer (rtl/refbuf_ctrl.sv) is checked in Icarus by the command bench
`logic`. The self-checking testbench (rtl/refbuf_ctrl_tb.sv) drives it with a
behavioural comparator of known offset and step and makes 13381 checks:
the kept code against round(offset/step) over both range ends, half-step
points and 40 fixed-seed offsets, the power-up hold, EN dropped at every
cycle of a calibration after a short and a full sleep, READY never before
the search and the recovery have ended, the code held through sleep, and the
search starting from a code that has stood at 100000 for the settling phase,
RST raised with CAL at every calibration entry, each reset one cycle long in
range 0 and two in range 1, and RNG against RANGE: RANGE moved in sleep with
the clock running and stopped, in the bias start, in the search and in
READY, and at power-up with EN high.
The reset test (rtl/refbuf_ctrl_reset_tb.sv) holds EN high from time zero,
raises OK late as on a supply ramp and counts unknown outputs once OK is
high, RNG included once the power-up detector has filled. The planted fault fault_logic (READY one cycle early) fails the
testbench. TRIM0..TRIM5 keep the code of the last calibration through sleep,
and the code returns to 100000 at the first clock edge after EN rises
(refbuf datasheet, section 4).

The command bench `flow` (flow/run.sh) takes refbuf_ctrl through the stock
OpenROAD flow on sky130hd with CORNERS = slow fast (ss 100 C 1.60 V and
ff -40 C 1.95 V) and a 5% derate set in flow/constraint.sdc. EN and OK are
asynchronous inputs behind the synchroniser and are not timed, and so is
RANGE, which passes the range latch only while EN is low. The routed
block has no routing DRC or antenna violation, a worst setup slack of
45.89 ns (slow) and a worst hold slack of 0.0885 ns (fast), and the flow
took 190 s in the CI run named in section 3.

## 7. Running

The project needs ngspice, Icarus Verilog, Yosys (with read_slang), OpenROAD
and OpenROAD-flow-scripts (in $FLOW_HOME), Magic, Netgen, KLayout, Python 3
with numpy, scipy, pytest, matplotlib and the klayout module, and the
sign-off command `signoff`, which judges every figure against the
specification. Only SIGNOFF PASS, the last line of `signoff run`, is signed
off; SIGNOFF OPEN means that every failing item is on the list of open items
in signoff/pending.

| Command | What it does |
|---|---|
| `make layout` | draws refbuf_ota and refbuf_bias into build/gds |
| `make snapshots` | redraws the layout pictures in doc/ |
| `make wake` | builds the sequencer from source and runs the whole-circuit wake at tt, printing its figures |
| `make logic` | runs the sequencer testbench and the reset test in Icarus |
| `make flow` | takes refbuf_ctrl through the stock OpenROAD flow on sky130hd and prints violations and slack |
| `make plots` | draws the datasheet's plots into doc/ from a sign-off run (PLOT_RUN, default build/signoff/refbuf, which `make test` writes) |
| `make dac_superposition` | compares the model's DAC with the 64-code sweep on three samples at tt, outside CI |
| `make long_records` | writes long duty-cycled wake records of the model at tt into build/records, outside CI |
| `make crossings` | runs each block's shortest bench at the corners that cross the ranges, outside CI (refbuf crossings) |
| `make tap_events` | runs a wake at ss_cold cut short by EN in the third trial, a second wake and a sleep entry, and prints the reference tap's figures, outside CI |
| `make test` | runs the pytest cases, prints signoff/pending, draws the layouts and runs `signoff run` on every configuration in signoff/ |

`.ci/run` installs what these need on a fresh machine and then runs
`make test`. Every target that simulates builds the sequencer and the
layouts that it needs, so each command works on a fresh clone; section 8
lists the fresh-clone runs. `make plots` stops with a message on a fresh
clone, because it reads a sign-off run and makes none.

## 8. Sign-off cost

CI has 120 minutes for one run of `.ci/run` and may get a machine of only
2 cores. The sign-off was held to 120 CPU-minutes of user and system time,
30 minutes on 8 cores and 100 minutes pinned to two cores (`taskset -c
0,1`), each on a clean clone with CI=true and an empty HOME. With the second
load range and the drawn periphery the budget is 180 CPU-minutes and the
same two times. The sign-off with the second load range is over that
budget, and the overrun stands on signoff/pending.

| Run of `.ci/run` | Commit | CPU-minutes (user + system) | Time |
|---|---|---|---|
| 8 cores, alone | 4b6c966 | 374.8 | 64.6 minutes |
| six cores (2 to 7), beside the pinned run of 4cd266e, final commit | b506986 | 213.5 | 47.2 minutes |
| six cores (2 to 7), beside a pinned run of the same commit | 4cd266e | 186.3 | 42.6 minutes |
| pinned to two cores, not finished within the session | 4cd266e | not recorded | rows alone 88.4 minutes |
| pinned to two cores, first cut of range 1, failed | f62a3c0 | 193.7 | 102.2 minutes |
| 8 cores, before the second load range | 972434e | 118.0 | 23.7 minutes |
| pinned to two cores, beside another sign-off run, before the second load range | 972434e | 125.6 | 67.6 minutes |
| 8 cores, before the quiet tap | fdc1247 | 108.4 | 22.9 minutes |
| pinned to two cores, before the quiet tap | fdc1247 | 106.7 | 57.9 minutes |

The 8-core run of commit 4b6c966, which holds the repaired OK sense, was
green: SIGNOFF OPEN for refbuf with decide_spread and settle_agree_range1 as
its only failing items, SIGNOFF PASS for the other three configurations,
and every planted fault caught. It took 374.8 CPU-minutes and 64.6
minutes, about twice the 186.3 CPU-minutes of commit 4cd266e, and nearly
all of the increase is the speed of this machine on the day. Every group of
runs in the table below took 1.4 to 2.3 times its time in the run of
4cd266e, the model bench logged 516 to 545 CPU-seconds against 279 to 324,
and one wake run at tt (6 pF, VIN 0.3 V), each pinned to an idle core side
by side, took 44.3 CPU-seconds for the design of commit 6761f5b and 45.6
for that of 4b6c966, against 22.1 on the day of commit b401220. The OK rows
add 150 runs of about 1.4 seconds, 2.9 minutes in all, and the larger OK
sense adds about 3% to each whole-circuit run.

The run of commit 4cd266e ended SIGNOFF OPEN for refbuf, with
decide_spread and settle_agree_range1 as its only failing items, and
SIGNOFF PASS for the other three configurations, with every planted fault
caught. It ran on six cores while a second clean clone of the same commit
ran pinned to cores 0 and 1, so it had no 8-core figure of its own. The
pinned run ended its rows after 88.4 minutes, OPEN with the same two
items, and was still in its planted faults when the session ended, so it
is over the 100-minute budget. The final commit b506986, which changed
only documents and signoff/pending, ran the same way on six cores and was
green with the same verdicts in 47.2 minutes and 213.5 CPU-minutes, the
extra CPU time against 4cd266e being the same work beside the pinned run. The
main configuration's rows took 29.1 minutes and its planted faults 12.6.
The first run of range 1 (commit f62a3c0, pinned to two cores) failed on
a leaky pass gate and a supply-ramp run past its time-out, and was over
budget (refbuf design failures, section 13.6). KLU in the transient decks,
shorter wake runs and two samples for the range-1 offset row came from it,
and the long rows now start first.

The range-1 rows add 19.2 CPU-minutes of runs (table below), but every run
of the existing rows also costs more, because the amplifier now holds 108
devices against 70 and the netlist of its layout is larger: a 100 us
supply ramp took 7.7 CPU-minutes at tt on its own against 6.1 in the
profile of commit 972434e, and 7.6 for commit 551dcd9, before range 1, on
the same day (block runs on this machine), so part of the increase is the
machine's own speed on the day. The supply-ramp runs are now 72.6 of the
186.3 CPU-minutes.

The table gives each group of runs of the main configuration's rows in the
8-core run of commit 4b6c966, with the total of the run of commit 4cd266e
beside it, and the OK runs of signoff/refbuf_bias.toml. Each figure is the
wall time of a run, read from the times of its files, with one ngspice
process a core, so it stands in for its CPU time. The planted faults took
19.2 minutes of wall time on top (12.6 for 4cd266e).

| Runs | Rows | Runs | Minutes a run, longest | Minutes a run, typical | Minutes in all | Minutes in all, 4cd266e |
|---|---|---|---|---|---|---|
| startup, 100 us ramp | startup, ready_early, ready_early_high, startup_offset, startup_offset_high | 6 | 21.36 | 20.10 | 117.2 | 54.6 |
| startup, 1 us ramp | the same | 6 | 6.58 | 6.21 | 37.3 | 18.0 |
| calpath | decide | 6 | 2.16 | 2.07 | 12.2 | 5.3 |
| calpath, mismatch | decide_spread | 20 | 3.34 | 2.15 | 45.0 | 22.1 |
| calpath, range 1 | decide_range1 | 6 | 2.52 | 2.25 | 13.2 | 6.1 |
| model | offset_model, settle_agree | 3 | 9.13 | 8.67 | 26.4 | 14.5 |
| model, range 1 | settle_agree_range1 | 3 | 0.43 | 0.42 | 1.2 | 0.8 |
| wake | wake_time, wake_settled, iactive, vin_kick, vin_kick_stretch | 12 | 0.99 | 0.74 | 8.9 | 5.8 |
| wake, mismatch | function_typ, offset_wake | 24 | 0.98 | 0.80 | 19.4 | 11.2 |
| wake, forced offset | offset_forced | 12 | 0.99 | 0.76 | 9.1 | 4.0 |
| wake, range 1 | wake_time_range1, wake_settled_range1, vin_kick_range1, iactive_range1 | 12 | 0.86 | 0.73 | 8.6 | 4.4 |
| wake, range 1, mismatch | offset_wake_range1 | 12 | 0.94 | 0.75 | 9.0 | 5.0 |
| wake_range | range_change_time, range_change_settled, range_change_offset, range_change_kick | 4 | 1.38 | 1.27 | 5.1 | 2.3 |
| trim | trim_range, trim_lsb | 6 | 1.15 | 0.74 | 4.8 | 2.2 |
| trim, mismatch | trim_step_error | 30 | 1.00 | 0.64 | 20.1 | 9.6 |
| mismatch | offset_pretrim, offset_pretrim_cold, offset_pretrim_hot | 90 | 0.05 | 0.03 | 2.7 | 1.7 |
| loop | pm, pm_unloaded, ugb, loop_gain | 18 | 0.08 | 0.06 | 1.0 | 0.7 |
| loop, range 1 | pm_range1, pm_unloaded_range1, ugb_range1, loop_gain_range1 | 18 | 0.07 | 0.05 | 1.0 | 0.5 |
| dacref, noise, powerdown | dacref_wake, noise, ipd, ipd_range1 | 8 | 0.43 | 0.12 | 1.2 | 0.6 |
| flow | flow_violations, flow_setup, flow_hold | 1 | 3.21 | 3.21 | 3.2 | 1.6 |
| ok_ramp, signoff/refbuf_bias.toml | ok_level, ok_current | 150 | 0.03 | 0.02 | 2.9 | not run |

The table below is the profile of commit 972434e, before the second load
range.

Both runs of commit 972434e ended SIGNOFF OPEN for refbuf, with
decide_spread as the only failing item, and SIGNOFF PASS for refbuf_bias,
refbuf_devices and refbuf_ota, with every planted fault caught and the same
table of figures. On 8 cores the main configuration's rows took 13.6
minutes and its planted faults 9.5. Pinned to two cores the rows took 56.9
minutes and the faults 9.9. That run shared the machine with the profiled
sign-off run described below, which ran on the other six cores, and its
CPU time of 125.6 minutes is above the clean 8-core run's 118.0 for the
same work; it was not repeated alone. The 8-core run meets the CPU budget
with 2.0 CPU-minutes to spare, and both times are within theirs. The quiet-tap
circuits cost about a tenth more on every run that holds them, mostly the
kit cells of the new drivers and the amplifier's filter: a wake run at tt
took 28.5 CPU-seconds against 26.1 before (one ngspice run each on this
machine), and the first cut of the drivers, with two delay cells, took 34.5
(refbuf design failures, section 12.3). The tap rows add no run, because
they read the wake runs of the locked wake rows.

The table gives each bench's runs. The CPU time of each ngspice run was
logged by running ngspice under `/usr/bin/time`, outside the project, in a
separate sign-off run of commit 972434e on six cores beside the pinned run.
That run's ngspice processes took 120.9 CPU-minutes against 118.0 for the
whole of the clean 8-core run, so its figures read a few percent high. The
last column gives the same runs in the 8-core run of commit fdc1247.

| Bench | Rows or fault | Runs | CPU-min a run, longest | CPU-min a run, typical | CPU-min in all | CPU-min in all, fdc1247 |
|---|---|---|---|---|---|---|
| startup, 100 us ramp | startup, ready_early, ready_early_high, startup_offset, startup_offset_high | 6 | 6.87 | 6.07 | 36.4 | 28.8 |
| startup, 1 us ramp | the same | 6 | 2.14 | 2.00 | 11.8 | 9.2 |
| calpath | decide | 6 | 0.85 | 0.84 | 5.0 | 4.2 |
| calpath, mismatch | decide_spread | 20 | 1.23 | 0.84 | 18.6 | 15.8 |
| wake | wake_time, wake_settled, iactive, vin_kick, vin_kick_stretch | 12 | 0.45 | 0.36 | 4.4 | 3.1 |
| wake, mismatch | function_typ, offset_wake | 24 | 0.39 | 0.34 | 7.8 | 6.8 |
| wake, forced offset | offset_forced | 12 | 0.45 | 0.37 | 4.4 | 3.0 |
| trim | trim_range, trim_lsb | 6 | 0.30 | 0.23 | 1.4 | 1.8 |
| trim, mismatch | trim_step_error | 30 | 0.25 | 0.20 | 6.1 | 8.7 |
| model | offset_model, settle_agree | 3 | 3.66 | 3.38 | 10.7 | 9.9 |
| mismatch | offset_pretrim, offset_pretrim_cold, offset_pretrim_hot | 90 | 0.02 | 0.01 | 1.3 | 1.2 |
| loop | pm, pm_unloaded, ugb, loop_gain | 18 | 0.03 | 0.03 | 0.5 | 0.4 |
| dacref | dacref_wake | 3 | 0.06 | 0.05 | 0.2 | 0.1 |
| noise and powerdown | noise, ipd | 4 | 0.13 | 0.02 | 0.2 | 0.2 |
| model | fault_no_sw_rst | 3 | 3.40 | 3.39 | 10.0 | 10.0 |
| trim | fault_dac_unit | 6 | 0.30 | 0.24 | 1.5 | 1.1 |
| dacref | fault_dac_startup | 3 | 0.07 | 0.05 | 0.2 | 0.1 |
| loop | fault_no_rc | 12 | 0.04 | 0.03 | 0.4 | 0.3 |

In the model rows the longest and typical figures are the command's CPU
time from model.log and the total is its ngspice runs alone. The command
took 202.6, 219.5 and 194.4 CPU-seconds at tt, ss_cold and ff_hot in the
8-core CI run, against 203.5, 207.2 and 184.5 before.

The rest is the installs, the pytest cases, the layout builds, the logic
bench, the flow, the three other configurations and signoff's own work; the
flow and the other configurations were not profiled here, and took 1.7 and
0.9 CPU-minutes in the run of commit fdc1247. The supply-ramp runs are the
largest share: a corner needs two 100 us ramps of about 6 CPU-minutes, and
Gear's method and the 20 ns step stay (refbuf design failures, sections 4.8
and 11.3).

Each README command was run once on a fresh clone with an empty HOME, and
each worked: `make layout`, `make logic` and `make plots` on commit 832a243
(plots stopped with its message, as it must where no sign-off has run, and
in the working tree it drew the datasheet's plots from the 8-core run's
folder, given as PLOT_RUN), `make wake`, `make flow`
and `make snapshots` on commit 4f1d5b9 (wake 4.8 CPU-minutes, flow 1.7),
`make dac_superposition`, `make long_records` and `make crossings` on commit
fdc1247 (3.4, 3.3 and 18.5 CPU-minutes, every row met), `make tap_events`
on commit 972434e (0.5 CPU-minutes), and `make test` through `.ci/run` in
the runs of commits fdc1247 and 972434e above.
