* ---------------------------------------------------------------------------
* refbuf_ota.spice -- two-stage Miller amplifier with its switches
* ---------------------------------------------------------------------------
.subckt refbuf_ota VDDA VSSA INP INN VO VOUT PB CAL CAL_B RST RST_B ON ON_B TRIMA TRIMB

* ---------------------------------------------------------------------------
* Input stage
* ---------------------------------------------------------------------------
* tail, two bias units for 2 I_B, 0.11 V of VSD left at VIN 0.75 V and ss_cold
xt1   tail  PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xt2   tail  PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58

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

* mirror, one bias core unit each, so the diode sits at the VGS that M5
* needs and sw_rst starts every trial at the output stage's balance point.
* A 48 um2 mirror at L = 3 halved the pre-trim spread, but its VGS moved 2 to
* 25 mV from that of M5 over the corners and biased the search.
xm3   TRIMA TRIMA VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm4   TRIMB TRIMA VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
* M5, sixteen bias core units at the core density, so gm5 follows 1/RB
xm5a  VO    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5b  VO    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5c  VO    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5d  VO    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5e  VO    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5f  VO    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5g  VO    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5h  VO    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5i  VO    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5j  VO    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5k  VO    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5l  VO    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5m  VO    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5n  VO    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5o  VO    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xm5p  VO    TRIMB VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58

* M6, sixteen bias units for 16 I_B
xm6a  VO    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6b  VO    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6c  VO    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6d  VO    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6e  VO    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6f  VO    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6g  VO    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6h  VO    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6i  VO    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6j  VO    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6k  VO    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6l  VO    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6m  VO    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6n  VO    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6o  VO    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
xm6p  VO    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58

* ---------------------------------------------------------------------------
* Compensation
* ---------------------------------------------------------------------------
* Cc, 1.27 pF for 16 MHz at tt, bottom plate on v1
xcc   ncc   TRIMB sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* Rc, 5.6 kOhm or 14.6/gm5. This is three times (1 + CL/Cc)/gm5, because the
* 0.64 pF of M5 gate on v1 and the switch load on VO move the output pole down.
* Rc and RB are the same res_high_po, so gm5 Rc stays within 7% over the corners.
xrc   ncc   nrc   VSSA sky130_fd_pr__res_high_po w=1 l=16
* sw_cc, open during calibration, 80 Ohm at VIN 0.75 V and ss_cold
xccn  nrc   CAL_B VO    VSSA sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 ad=17.4  as=17.4  pd=120.58 ps=120.58
xccp  nrc   CAL   VO    VDDA sky130_fd_pr__pfet_01v8_lvt w=20   l=0.35 ad=5.8   as=5.8   pd=40.58  ps=40.58

* ---------------------------------------------------------------------------
* Switches
* ---------------------------------------------------------------------------
* sw_rst, 2 um so that v1 settles to the diode level within the 100 ns reset
* at ss_cold; the minimum size left 5 mV and pinned VO at a rail.
xrsn  TRIMB RST   TRIMA VSSA sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58
xrsp  TRIMB RST_B TRIMA VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58

* sw_out, 75 Ohm at VIN 0.75 V and ss_cold
xoun  VO    CAL_B VOUT  VSSA sky130_fd_pr__nfet_01v8_lvt w=64   l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
xoup  VO    CAL   VOUT  VDDA sky130_fd_pr__pfet_01v8_lvt w=40   l=0.35 ad=11.6  as=11.6  pd=80.58  ps=80.58

* VOUT to VSSA in sleep, minimum size
xpdo  VOUT  ON_B  VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
cwv1  TRIMB VSSA 5f
cwma  TRIMA VSSA 5f
cwtl  tail  VSSA 5f
* VO runs to the latch and both output switches
cwvo  VO    VSSA 20f
cwnc  ncc   VSSA 5f
.ends refbuf_ota
