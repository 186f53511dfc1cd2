# refbuf

refbuf is a duty-cycled reference buffer for a SAR ADC on SKY130 at 1.8 V.
It buffers a bridge-excitation tap of 0.3 to 0.75 V (10 kOhm source) into the
SAR sampling network (4 to 6 pF behind the sampling switch) with 8 MHz of
unity-gain bandwidth. It sleeps between conversions. On every enable it
restarts its bias, nulls its offset with a 6-bit successive-approximation
trim and settles before the SAR samples, within 5 us.

The amplifier is a two-stage Miller design whose nulling resistor Rc is a
res_high_po resistor. A constant-gm beta multiplier with an RB of the same
resistor type biases the second stage, so gm5 follows 1/Rc and
Rc = (1/gm5)(1 + CL/Cc) holds across process and temperature.

## 1. Block diagram

The signal path and the switches are shown below, with the level of CAL at
which each switch is closed.

```
 VIN (10k) ──┬───────────────────────────────────► INP
             │                  refbuf_ota: M1/M2 pfet_01v8_lvt (n-well on VDDA), NMOS mirror
             ├─ sw_cal (CAL=1) ─┐                v1 ── M5 ── v2 ── sw_out (CAL=0) ── VOUT ── sampling switch ── CL
             │                  ├──────────────► INN        ├─ Rc ─ Cc ─ sw_cc (CAL=0) to v1
 VOUT ─────────── sw_fb (CAL=0) ┘                           └─ Cs ── VO (to INN while RST=1, to v2 while CAL=0)
                  refbuf_cal        sw_rst (RST=1): v1 to the mirror diode node
                                    TRIMA, TRIMB ◄── refbuf_trim (6 bits, half-step cell)
 refbuf_bias: beta multiplier, start-up, OK ── PB ──► tail, M6, DAC reference
 refbuf_latch: StrongARM, pfet_01v8_lvt input ◄── VO, VIN ── CMP
 refbuf_ctrl (SystemVerilog): EN, OK, CLK, CMP ──► CAL, RST, STROBE, D[5:0], HALF, READY
```

During calibration the amplifier runs open loop with both inputs on VIN.
Each bit takes three clock cycles: the trial code is applied while RST shorts
v1 to the mirror's diode node and holds the latch input VO at VIN; in the
second cycle the first stage integrates the residual and v2 moves; STROBE
then fires the latch on how far VO has moved from VIN. The latch therefore
sees the direction in which v2 moves after the reset, not the level at which
the reset left it (refbuf design failures, section 6, "Calibration path
decision", says why).

## 2. Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit
a9ab1e4 on 2026-12-25, which ran `signoff run signoff/refbuf.toml` at the
corners tt, ss_cold and ff_hot. Every figure is from the schematic netlists;
no block is drawn or extracted yet. The verdict of that run was SIGNOFF OPEN:
every failing item is on signoff/pending. Rows marked "not measured" are not
met: their benches (the model, the sequencer's logic bench and reset test,
and its OpenROAD flow) are not built yet. The noise row is a stretch row and
is missed at ff_hot. The offset before trim is above the architecture's
2 mV budget (refbuf design failures, section 7). The noise figure is the
.noise analysis of the buffer in unity gain at 100 kHz, input-referred.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin, 4 and 6 pF, sampling switch closed | at least 55 | 76.325 | deg | ff_hot cload=6e-12 vin=0.3 | 76.325 | 102.48 | met on the schematic |
| Phase margin, sampling switch open | at least 45 | 99.231 | deg | ff_hot track=0 vin=0.75 | 99.231 | 111.29 | met on the schematic |
| Unity-gain bandwidth, 6 pF | at least 8 | 10.508 | MHz | ss_cold cload=6e-12 vin=0.75 | 10.508 | 21.296 | met on the schematic |
| Enable to ready | at most 5 | 3.4521 | us | ss_cold cload=4e-12 vin=0.3 | 3.3517 | 3.4521 | met on the schematic |
| Output error when ready rises | at most 0.1 | 5.6262e-06 | % | ff_hot cload=4e-12 vin=0.3 | 1.1947e-06 | 5.6262e-06 | met on the schematic |
| Offset after the transistor wake, typical | at most 1.5 | 0.2848 | mV | tt vin=0.75 sample 1 | 0.043504 | 0.2848 | met on the schematic |
| Offset after the transistor wake | at most 1.5 | 0.2848 | mV | tt vin=0.75 sample 1 | 0.0011414 | 0.2848 | met on the schematic |
| Offset after calibration, 99.7% of 1000 model draws | at most 1.5 |  | mV |  |  |  | not measured |
| Offset before trim, one sigma | no limit | 3.489 | mV | tt, sigma of 30 samples | 3.489 | 3.489 | measured on the schematic (stretch) |
| Settling time, model against transistors | at most 15 |  | % |  |  |  | not measured |
| Trim range from mid-code, smaller side | at least 9 | 10.432 | mV | ss_cold vin=0.3 | 10.432 | 12.014 | met on the schematic |
| Trim step, full span over 63 | at most 0.45 | 0.38828 | mV | ss_cold vin=0.75 | 0.33688 | 0.38828 | met on the schematic |
| Active supply current | at most 500 | 224.02 | uA | tt cload=6e-12 vin=0.3 | 216.75 | 224.02 | met on the schematic |
| Power-down current of the analog supply | at most 3 | 0.55215 | uA | ff_hot | 0.55215 | 0.55215 | met on the schematic |
| Bias current after supply ramps and wakes | at least 95 | 98.887 | % | ff_hot tramp=0.0001 | 98.887 | 100 | met on the schematic |
| Input noise at 100 kHz | at most 30 | 33.231 | nV/rtHz | ff_hot | 26.438 | 33.231 | missed on the schematic (stretch) |
| Self-checking sequencer bench, failures | at most 0 |  |  |  |  |  | not measured |
| Reset test, unknown outputs | at most 0 |  |  |  |  |  | not measured |
| Routed sequencer, DRC and routing violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Smallest residual decided correctly, calibration path | at most 0.15 | 0.050024 | mV | ff_hot vin=0.75 | 0.0042465 | 0.050024 | met on the schematic |
| DC loop gain, unity gain | at least 60 | 62.883 | dB | ff_hot vin=0.3 | 62.883 | 69.837 | met on the schematic |
| Unity-gain frequency over gm1/(2 pi Cc) from the operating point | at least 0.9, at most 1.1 | 1.0349 |  | tt vin=0.3 | 1.0349 | 1.0349 | met on the schematic |
| Beta-multiplier core current I_B | no limit | 9.8615 | uA | tt | 6.4996 | 15.264 | measured on the schematic (stretch) |
| gm times RB of the beta-multiplier core | no limit | 1.055 |  | tt | 0.97306 | 1.1033 | measured on the schematic (stretch) |
| Offset after a wake with about 8 mV of forced pre-trim offset, either sign | at most 1.5 | 0.24765 | mV | ss_cold iforce=1.07e-06 vin=0.3 | 0.0061711 | 0.24765 | met on the schematic |
| READY rising before VDDA is in range, supply ramp with EN high | at most 0 | 0 |  | tt tramp=1e-06 vin=0.3 | 0 | 0 | met on the schematic |
| Offset after each READY of the supply-ramp run | at most 1.5 | 0.16101 | mV | ss_cold tramp=1e-06 vin=0.3 | 0.023001 | 0.16101 | met on the schematic |
| Worst single trim step against the mean step, 30 samples | at most 0.25 | 0.18852 | mV | tt sample 28 | 0.018669 | 0.18852 | met on the schematic (stretch) |

## 3. Running

The project needs ngspice, Icarus Verilog, Python 3 with numpy, scipy and
pytest, and the sign-off command `signoff`, which judges every figure against
the specification. Only SIGNOFF PASS, the last line of `signoff run`, is
signed off; SIGNOFF OPEN means that every failing item is on the list of open
items in signoff/pending.

| Command | What it does |
|---|---|
| `make wake` | builds the sequencer from source and runs the whole-circuit wake at tt, printing its figures |
| `make test` | runs the pytest cases, prints signoff/pending and runs `signoff run` on every configuration in signoff/ |

`.ci/run` installs what these need on a fresh machine and then runs
`make test`.
