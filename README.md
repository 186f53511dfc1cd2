# refbuf

refbuf is a duty-cycled reference buffer for a SAR ADC on SKY130 at 1.8 V.
It buffers a bridge-excitation tap of 0.3 to 0.75 V (10 kOhm source) into the
SAR sampling network (4 to 6 pF behind the sampling switch) with 8 MHz of
unity-gain bandwidth. It sleeps between conversions. On every enable it
restarts its bias, nulls its offset with a 6-bit successive-approximation
trim and settles before the SAR samples, within 5 us.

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
 refbuf_ctrl: EN, OK, CLK, CMP ──► CAL, RST, STROBE, HALF, READY, D[5:0] ──► TRIM5..TRIM0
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
the first trial gets two cycles of reset.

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
| signoff/refbuf_ota.toml | refbuf_ota, refbuf_bias | 5977.8 um2 | open-loop DC gain, at least 60 dB | 64.81 dB, ff_hot, VIN 0.3 V | SIGNOFF PASS |
| signoff/refbuf_bias.toml | refbuf_bias | 6053 um2 | core current 1 us after ON, 95 to 105% of its operating point | 99.86%, tt | SIGNOFF PASS |

Both pass zero DRC errors in KLayout's deck and Magic's full rules, an LVS
match and extraction (capacitance only). Density and antenna rules were not
run. refbuf_bias carries the planted layout fault (RB's ends strapped
together), which LVS catches.

## 3. Results

The figures below come from one run: `.ci/run` on a clean clone of commit
972434e on 2026-12-26, which ran `signoff run` on each configuration in
signoff/ at the corners tt, ss_cold and ff_hot. It ended SIGNOFF OPEN for
refbuf, with decide_spread as its only failing item, which is on
signoff/pending, and SIGNOFF PASS for refbuf_bias, refbuf_devices and
refbuf_ota. It took 23.7 minutes on 8 cores and 118.0 CPU-minutes
(section 8). Every planted fault (five in refbuf, one in refbuf_bias)
failed its row. In signoff/refbuf.toml,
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
| Phase margin, 4 and 6 pF, sampling switch closed | at least 55 | 71.319 | deg | ff_hot cload=6e-12 vin=0.3 | 71.319 | 96.355 | met |
| Phase margin, sampling switch open | at least 45 | 91.962 | deg | ff_hot track=0 vin=0.75 | 91.962 | 104 | met |
| Unity-gain bandwidth, 6 pF | at least 8 | 9.8587 | MHz | ss_cold cload=6e-12 vin=0.75 | 9.8587 | 19.709 | met |
| Enable to ready | at most 5 | 3.7521 | us | ss_cold cload=6e-12 vin=0.3 | 3.4517 | 3.7521 | met |
| Output error when ready rises | at most 0.1 | 5.7162e-06 | % | ss_cold cload=4e-12 vin=0.3 | 3.8991e-07 | 5.7162e-06 | met |
| Offset after the transistor wake, typical | at most 1.5 | 0.25775 | mV | tt vin=0.3 sample 3 | 0.013665 | 0.25775 | met |
| Offset after the transistor wake | at most 1.5 | 0.27144 | mV | ff_hot vin=0.75 sample 4 | 0.013665 | 0.27144 | met |
| Offset after calibration, 99.7% of 1000 model draws | at most 1.5 | 0.40291 | mV | ff_hot | 0.36892 | 0.40291 | met |
| Offset before trim, one sigma | no limit | 1.9156 | mV | tt, sigma of 30 samples | 1.9156 | 1.9156 | measured (stretch) |
| Settling time, model against transistors | at most 15 | 6.2188 | % | ss_cold | 1.4936 | 6.2188 | met |
| Trim range from mid-code, smaller side | at least 9 | 10.454 | mV | ss_cold vin=0.3 | 10.454 | 12.003 | met |
| Trim step, full span over 63 | at most 0.45 | 0.38898 | mV | ss_cold vin=0.75 | 0.33759 | 0.38898 | met |
| Active supply current | at most 500 | 223.9 | uA | tt cload=6e-12 vin=0.3 | 216.63 | 223.9 | met |
| Power-down current of the analog supply | at most 3 | 0.54843 | uA | ff_hot | 0.54843 | 0.54843 | met |
| Bias current after supply ramps and wakes | at least 95 | 98.972 | % | ff_hot tramp=0.0001 | 98.972 | 100 | met |
| Input noise at 100 kHz | at most 30 | 26.589 | nV/rtHz | ff_hot | 22.048 | 26.589 | met (stretch) |
| Self-checking sequencer bench, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test, unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed sequencer, DRC and routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 45.812 | ns | tt | 45.812 | 45.812 | met |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 0.0993 | ns | tt | 0.0993 | 0.0993 | met |
| Smallest residual decided correctly, calibration path | at most 0.15 | 0.12498 | mV | ff_hot vin=0.75 | 0.040659 | 0.12498 | met |
| DC loop gain, unity gain | at least 60 | 64.645 | dB | ff_hot cload=6e-12 vin=0.3 | 64.645 | 72.521 | met |
| Offset after a wake with about 8 mV of forced pre-trim offset, either sign | at most 1.5 | 0.29551 | mV | ff_hot iforce=1.07e-06 vin=0.75 | 0.0091884 | 0.29551 | met |
| Largest deviation of the reference tap from EN to READY | at most 50 | 15.634 | mV | ss_cold cload=4e-12 vin=0.3 | 5.7144 | 15.634 | met |
| Largest deviation of the reference tap from EN to READY, aim | at most 20 | 15.634 | mV | ss_cold cload=4e-12 vin=0.3 | 5.7144 | 15.634 | met (stretch) |
| READY rising before VDDA is in range, supply ramp with EN high, VIN 0.3 V | at most 0 | 0 |  | tt tramp=1e-06 | 0 | 0 | met |
| READY rising before VDDA is in range, supply ramp with EN high, VIN 0.75 V | at most 0 | 0 |  | tt tramp=1e-06 vin=0.75 | 0 | 0 | met |
| Offset after each READY of the supply-ramp run, VIN 0.3 V | at most 1.5 | 0.10565 | mV | ss_cold tramp=1e-06 | 0.040298 | 0.10565 | met |
| Offset after each READY of the supply-ramp run, VIN 0.75 V | at most 1.5 | 0.068928 | mV | ss_cold tramp=1e-06 vin=0.75 | 0.0030616 | 0.068928 | met |
| DAC reference current at the first trial of three wakes | at least 95 | 99.907 | % | ss_cold | 99.907 | 100.01 | met |
| Offset before trim, one sigma, slow and cold | no limit | 1.9042 | mV | ss_cold, sigma of 30 samples | 1.9042 | 1.9042 | measured (stretch) |
| Offset before trim, one sigma, fast and hot | no limit | 1.8863 | mV | ff_hot, sigma of 30 samples | 1.8863 | 1.8863 | measured (stretch) |
| Worst single trim step against the mean step, 30 samples | at most 0.25 | 0.13344 | mV | tt sample 7 | 0.019767 | 0.13344 | met (stretch) |
| Smallest residual decided correctly, calibration path, 10 mismatch samples | at most 0.15 | 0.23345 | mV | tt vin=0.75, 3sigma of 10 samples | -0.013458 | 0.23345 | missed, open after three attempts |

The rows below come from signoff/refbuf_devices.toml in the same CI run. They
probe devices by their schematic names, which extraction renumbers, so every
cell there is the schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Unity-gain frequency over gm1/(2 pi Cc) from the operating point | at least 0.9, at most 1.1 | 1.0175 |  | tt vin=0.3 | 1.0175 | 1.0175 | met, schematic |
| Beta-multiplier core current I_B | no limit | 9.8574 | uA | tt | 6.4755 | 15.309 | measured, schematic (stretch) |
| gm times RB of the beta-multiplier core | no limit | 1.0551 |  | tt | 0.9734 | 1.1028 | measured, schematic (stretch) |
| gm5 times Rc, the tracking of the nulling resistor | no limit | 14.578 |  | tt vin=0.3 | 13.412 | 14.578 | measured, schematic (stretch) |
| Third pole of the Rc-Cc branch, 6 pF | no limit | 66.687 | MHz | tt | 56.644 | 80.187 | measured, schematic (stretch) |
| Mirror share of the input noise at 100 kHz | no limit | 18.247 | nV/rtHz | tt | 16.406 | 20.289 | measured, schematic (stretch) |

The decision spread (decide_spread) is missed: its 3-sigma figure is
0.233 mV at VIN 0.75 V and 0.115 mV at VIN 0.3 V against 0.15 mV, after
three recorded attempts (refbuf design failures, section 8.3). The run of
commit fdc1247 gave 0.211 and 0.199 mV on other dies. The figure moves more
between draws of ten samples than between the two designs: three further
draws (`signoff sim ... calpath --samples 10 --seed 1, 2, 3`, block runs on
this machine, extracted amplifier) gave 0.240, 0.172 and 0.274 mV for this
design and 0.177 mV (seed 1) and 0.262 mV (seed 3) for the design of commit
10daa44, whose seed 2 gave 0.249 mV in an earlier block run (refbuf design
failures, section 12.2). The decision without mismatch (decide) is met at
every corner (0.125 mV worst, against 0.134 mV before). The transistor wake,
whose offset includes each die's real decision, stays within 0.30 mV at
every corner, with and without about 8 mV of forced pre-trim offset.

The reference tap moves by at most 15.63 mV from EN to READY (vin_kick, at
ss_cold, 4 pF, VIN 0.3 V, at the calibration entry), against the 50 mV limit
and inside the 20 mV aim, over every corner, both loads and both ends of
VIN. What remains are the switch edges at the entry and exit of calibration,
pulses of a few nanoseconds, and the turn-on of the input pair at the start
of the wake. The charge of each run's largest event is printed beside it
(vin_kick_fc): 0.8 to 7.6 fC where that event is a switch edge, and up to
23.1 fC where it is the start of the wake (ff_hot, VIN 0.75 V, 12.6 mV,
0.15 us after EN), which the tail filter spreads over about 0.1 us. The
forced-offset runs, which print the same figure without a row on it, reach
19.99 mV (ss_cold, VIN 0.3 V, -1.07 uA). Before this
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

## 4. Pre-trim spread and trim range

The trim range must cover the offset before trim with margin at every
corner. The table gives the pre-trim sigma over 30 mismatch samples, the
smaller side of the trim range from mid-code (the worse end of the input
range) and their ratio, from the same CI run, with the extracted amplifier.

| Corner | Pre-trim sigma (mV) | Smaller trim range (mV) | Range over sigma |
|---|---|---|---|
| tt | 1.916 | 11.010 | 5.75 |
| ss_cold | 1.904 | 10.454 | 5.49 |
| ff_hot | 1.886 | 11.381 | 6.03 |

On these samples the sigma is within the architecture's 2 mV budget; the
mirror, which set most of it, is four units a side (refbuf design failures,
section 8.1). A sigma from 30 samples carries about 13% of sampling error.
The run of commit fdc1247 gave 2.49 to 2.55 mV on other dies. The devices
added for the quiet tap move every later mismatch draw of the netlist, and
the amplifier's extracted netlist now lists its devices in another order,
so the same seeds draw other dies.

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
| tt | 0.381 | 3.82 | 1.9156 / 1.9879 mV | 1.9156 mV | 202.6 s |
| ss_cold | 0.369 | 6.22 | 1.9042 / 2.0062 mV | 1.9042 mV | 219.5 s |
| ff_hot | 0.403 | 1.49 | 1.8863 / 1.9339 mV | 1.8863 mV | 194.4 s |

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
(fault_no_sw_rst) every die keeps code 0 and offset_p997_mv rises to 16.2
to 17.4 mV in the CI run named in section 3. The DAC unit fault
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
45.81 ns (slow) and a worst hold slack of 0.099 ns (fast), and the flow took
89 s in the CI run named in section 3.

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
2 cores. The sign-off is therefore held to 120 CPU-minutes of user and
system time, 30 minutes on 8 cores and 100 minutes pinned to two cores
(`taskset -c 0,1`), each on a clean clone with CI=true and an empty HOME.
The second load range and the drawn periphery will add their runs to this
table, within 180 CPU-minutes and the same two times.

| Run of `.ci/run` | Commit | CPU-minutes (user + system) | Time |
|---|---|---|---|
| 8 cores | 972434e | 118.0 | 23.7 minutes |
| pinned to two cores, beside another sign-off run | 972434e | 125.6 | 67.6 minutes |
| 8 cores, before the quiet tap | fdc1247 | 108.4 | 22.9 minutes |
| pinned to two cores, before the quiet tap | fdc1247 | 106.7 | 57.9 minutes |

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
