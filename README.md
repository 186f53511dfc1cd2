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

RESULTS_TABLE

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
