* ---------------------------------------------------------------------------
* refbuf_ota.spice -- two-stage Miller amplifier with its switches
* ---------------------------------------------------------------------------
* The output stage drives the internal node v2, which sw_out connects to
* VOUT. The port VO is the latch's input, a tap on v2 (see Latch tap).
.subckt refbuf_ota VDDA VSSA INP INN VO VOUT PB CAL CAL_B RST RST_B ON ON_B TRIMA TRIMB
+                RNG RNG_B

* ---------------------------------------------------------------------------
* Input stage
* ---------------------------------------------------------------------------
* tail, two bias units for 2 I_B, 0.11 V of VSD left at VIN 0.75 V and ss_cold
xt1   tail  pbt   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xt2   tail  pbt   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58

* pair, four units a side, 112 um2 for a 1 mV spread per side; n-well on VDDA
* keeps 0.36 V across the pair at VIN 0.3 V and ff_hot
xm1a  TRIMB INP   tail  VDDA sky130_fd_pr__pfet_01v8_lvt w=14   l=2    ad=4.06  as=4.06  pd=28.58  ps=28.58
xm1b  TRIMB INP   tail  VDDA sky130_fd_pr__pfet_01v8_lvt w=14   l=2    ad=4.06  as=4.06  pd=28.58  ps=28.58
xm1c  TRIMB INP   tail  VDDA sky130_fd_pr__pfet_01v8_lvt w=14   l=2    ad=4.06  as=4.06  pd=28.58  ps=28.58
xm1d  TRIMB INP   tail  VDDA sky130_fd_pr__pfet_01v8_lvt w=14   l=2    ad=4.06  as=4.06  pd=28.58  ps=28.58
xm2a  TRIMA INN   tail  VDDA sky130_fd_pr__pfet_01v8_lvt w=14   l=2    ad=4.06  as=4.06  pd=28.58  ps=28.58
xm2b  TRIMA INN   tail  VDDA sky130_fd_pr__pfet_01v8_lvt w=14   l=2    ad=4.06  as=4.06  pd=28.58  ps=28.58
xm2c  TRIMA INN   tail  VDDA sky130_fd_pr__pfet_01v8_lvt w=14   l=2    ad=4.06  as=4.06  pd=28.58  ps=28.58
xm2d  TRIMA INN   tail  VDDA sky130_fd_pr__pfet_01v8_lvt w=14   l=2    ad=4.06  as=4.06  pd=28.58  ps=28.58

* mirror, four core units a side, two in series by two in parallel, so the
* density and W/L stay those of the core and M5 while the area is four times
* one unit. One unit a side gave 3.3 mV of the 3.5 mV pre-trim sigma.
xm3a  TRIMA TRIMA m3a   VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm3b  m3a   TRIMA VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm3c  TRIMA TRIMA m3c   VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm3d  m3c   TRIMA VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm4a  TRIMB TRIMA m4a   VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm4b  m4a   TRIMA VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm4c  TRIMB TRIMA m4c   VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm4d  m4c   TRIMA VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
* M5, sixteen bias core units at the core density, so gm5 follows 1/RB
xm5a  v2    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5b  v2    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5c  v2    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5d  v2    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5e  v2    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5f  v2    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5g  v2    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5h  v2    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5i  v2    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5j  v2    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5k  v2    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5l  v2    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5m  v2    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5n  v2    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5o  v2    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5p  v2    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58

* M6, sixteen bias units for 16 I_B
xm6a  v2    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6b  v2    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6c  v2    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6d  v2    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6e  v2    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6f  v2    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6g  v2    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6h  v2    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6i  v2    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6j  v2    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6k  v2    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6l  v2    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6m  v2    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6n  v2    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6o  v2    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6p  v2    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58

* ---------------------------------------------------------------------------
* Compensation
* ---------------------------------------------------------------------------
* Cc, 1.27 pF for 16 MHz at tt, bottom plate on v1
xcc   ncc   TRIMB sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* Rc, 5.6 kOhm or 14.6/gm5, over twice the 6.4/gm5 that puts the zero on the
* output pole once the 0.65 pF of M5 gate on v1 is counted. The zero then
* sits below the output pole and adds phase lead at the crossover: 71
* against 60 degrees at ff_hot and 6 pF. Rc and RB are the same res_high_po
* at one drawn width, so gm5 Rc stays within 9% over the corners.
xrc   ncc   nrc   VSSA sky130_fd_pr__res_high_po w=1.41 l=23
* sw_cc, open during calibration, 80 Ohm at VIN 0.75 V and ss_cold
xccn  nrc   CAL_B v2    VSSA sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 ad=17.4  as=17.4  pd=120.58 ps=120.58
xccp  nrc   CAL   v2    VDDA sky130_fd_pr__pfet_01v8_lvt w=20   l=0.35 ad=5.8   as=5.8   pd=40.58  ps=40.58

* ---------------------------------------------------------------------------
* Switches
* ---------------------------------------------------------------------------
* sw_rst closes the output stage on itself, so each trial starts with v1 at
* the level where M5 carries exactly M6's current. A reset to the mirror's
* diode node left the M5/mirror and M6/tail mismatch in every decision,
* divided only by the first stage's gain over one trial (about 18).
* Minimum size: v2 is diode-connected through M5 while RST is high, so a few
* kOhm settle v1 within a few ns, and a 2 um pair put a 23 mV charge step on
* v2 at the end of RST, about 0.08 mV at the input.
xrsn  TRIMB RST   v2    VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsp  TRIMB RST_B v2    VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sw_out, 75 Ohm at VIN 0.75 V and ss_cold
xoun  v2    CAL_B VOUT  VSSA sky130_fd_pr__nfet_01v8_lvt w=64   l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
xoup  v2    CAL   VOUT  VDDA sky130_fd_pr__pfet_01v8_lvt w=40   l=0.35 ad=11.6  as=11.6  pd=80.58  ps=80.58

* ---------------------------------------------------------------------------
* Latch tap
* ---------------------------------------------------------------------------
* The output stage drives v2; VO is the latch's input. RST ties VO to v2
* while the output stage is closed on itself, and the latch's reference
* capacitor to VO, so both hold v2's reset level when RST falls and the
* latch decides on how far v2 moves after the reset. VO swings with v2 and
* stays inside the rails. Tied to INN (VIN then), as in the earlier cut, VO
* swung up to 0.5 V beyond a rail at the ends of the input range and put the
* charge of Cs into the reference tap at every reset, up to 0.32 V.
* Cs, 0.39 pF, about 30 times the tap's own capacitance, so VO sees 0.97 of
* the step on v2 between resets.
xcs   VO    v2    sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* VO to v2 while RST is high, LVT devices, about 1 kOhm over the whole swing
* of v2, 0.4 ns on Cs. Its charge at turn-off is matched by the reference
* capacitor's switch in the latch.
xsin  VO    RST   v2    VSSA sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58
xsip  VO    RST_B v2    VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
* VO to v2 while CAL is low, minimum LVT size: it only gives the tap a DC
* level in normal operation and shorts Cs out of the loop
xstn  VO    CAL_B v2    VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstp  VO    CAL   v2    VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VOUT to VSSA in sleep, minimum size
xpdo  VOUT  ON_B  VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* Tail bias filter
* ---------------------------------------------------------------------------
* The tail takes PB through 100 kOhm against 1 pF to VDDA, so it turns on
* over about 0.3 us at each wake and the pair draws its channel charge from
* the tap slowly. Driven straight from PB the tail rose by 1 V in 10 ns and
* kicked VIN by 0.17 V at VIN 0.3 V and tt. M6 stays on PB itself: its gate
* behind the filter took up each trial's swing of v2 through Cgd and held
* it into the next trial. Placed last, so in the schematic the devices
* above keep the order of their mismatch draws; the extracted netlist lists
* the devices in an order of its own.
xrpb  PB    pbt   VSSA sky130_fd_pr__res_high_po w=0.35 l=100
* gate capacitor, three units of 40 um2, inverted over the whole range of PB
xcpa  VDDA  pbt   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=10   l=4    ad=2.9   as=2.9   pd=20.58  ps=20.58
xcpb  VDDA  pbt   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=10   l=4    ad=2.9   as=2.9   pd=20.58  ps=20.58
xcpc  VDDA  pbt   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=10   l=4    ad=2.9   as=2.9   pd=20.58  ps=20.58
* filter bypass while CAL is high, so the tail gate sees PB through a few
* kOhm during the search. Behind the filter, each trial's swing reached the
* tail gate through the tail's Cgd and held for about 100 ns, which moved
* the next trial's trip point by up to 0.02 mV.
xpbn  PB    CAL   pbt   VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbp  PB    CAL_B pbt   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Range 1 output stage
* ---------------------------------------------------------------------------
* Sixteen more M5 and M6 units, the same units as above, double gm5 and the
* stage current for 8 to 12 pF. RNG is the registered range gated by ON, so
* in sleep and in range 0 their gates sit on the off rails.
xm5xa v2    g5x   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5xb v2    g5x   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5xc v2    g5x   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5xd v2    g5x   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5xe v2    g5x   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5xf v2    g5x   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5xg v2    g5x   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5xh v2    g5x   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5xi v2    g5x   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5xj v2    g5x   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5xk v2    g5x   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5xl v2    g5x   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5xm v2    g5x   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5xn v2    g5x   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5xo v2    g5x   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5xp v2    g5x   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm6xa v2    g6x   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6xb v2    g6x   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6xc v2    g6x   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6xd v2    g6x   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6xe v2    g6x   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6xf v2    g6x   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6xg v2    g6x   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6xh v2    g6x   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6xi v2    g6x   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6xj v2    g6x   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6xk v2    g6x   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6xl v2    g6x   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6xm v2    g6x   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6xn v2    g6x   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6xo v2    g6x   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6xp v2    g6x   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
* extra M5 gates to v1, 0.3 kOhm against 0.65 pF of gate, a pole near 0.8 GHz
xg5n  TRIMB RNG   g5x   VSSA sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58
xg5p  TRIMB RNG_B g5x   VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16  as=1.16  pd=8.58   ps=8.58
xg5o  g5x   RNG_B VSSA  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* extra M6 gates to PB, which carries no signal, so minimum size. The PMOS
* is standard Vt, because off in range 0 it holds VDDA against PB, and an
* LVT device there leaked enough at ff_hot to cut I_B by 5%.
xg6n  PB    RNG   g6x   VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg6p  PB    RNG_B g6x   VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg6o  g6x   RNG   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends refbuf_ota
