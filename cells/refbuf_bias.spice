* ---------------------------------------------------------------------------
* refbuf_bias.spice -- constant-gm bias with start-up and supply good
* ---------------------------------------------------------------------------
.subckt refbuf_bias VDDA VSSA ON ON_B PB OK

* ---------------------------------------------------------------------------
* Beta multiplier core, K = 4
* ---------------------------------------------------------------------------
* unit, W/L = 8 so that its VGS leaves the input pair saturated at VIN 0.3 V
* and ff_hot; the amplifier's mirror and M5 run at its density
xn1   ng     ng     VSSA   VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
* K side, four repeated units
xn2a  PB     ng     rb_hi  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
xn2b  PB     ng     rb_hi  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
xn2c  PB     ng     rb_hi  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
xn2d  PB     ng     rb_hi  VSSA sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
* RB, 6.6 kOhm for an I_B of 10 uA, at Rc's width, one that the kit draws
xrb   rb_hi  rb_lo  VSSA sky130_fd_pr__res_high_po w=1.41 l=27.25
* sleep switch under RB, 40 Ohm or 0.6% of RB
xnen  rb_lo  ON     VSSA   VSSA sky130_fd_pr__nfet_01v8     w=10   l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
* PMOS unit, W/L = 32 for a low saturation voltage in the amplifier's tail
xp1   ng     PB     VDDA   VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64   as=4.64   pd=32.58  ps=32.58
xp2   PB     PB     VDDA   VDDA sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64   as=4.64   pd=32.58  ps=32.58

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* weak pull-up, under 0.5 uA
xsu1  su     ON_B   VDDA   VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* releases once ng nears its running VGS
xsu2  su     ng     VSSA   VSSA sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
* about 50 uA into the PMOS diode, so PB reaches its level within 0.1 us
xsu3  PB     su     VSSA   VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
* holds su low in sleep
xsu4  su     ON_B   VSSA   VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ---------------------------------------------------------------------------
* Sleep
* ---------------------------------------------------------------------------
* minimum size, the gate lines only need holding
xpd1  PB     ON     VDDA   VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xpd2  ng     ON_B   VSSA   VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* Supply and bias good
* ---------------------------------------------------------------------------
* OK rises where 0.41 VDDA exceeds the core VGS, at 1.22 to 1.45 V over the
* corners. The sense runs at the core density, so the threshold tracks ng.
xdsw  dtop   ON_B   VDDA   VDDA sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
* divider, 1.7 uA at 1.8 V, drawn in 41.7 um segments, 17 above the tap
xdr1  dtop   tap    VSSA sky130_fd_pr__res_high_po w=0.35 l=708.9
xdr2  tap    VSSA   VSSA sky130_fd_pr__res_high_po w=0.35 l=500.4
* sense, a core unit's width in two halves against I_B/2
xok1a okd    tap    oks    VSSA sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xok1b okd    tap    oks    VSSA sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
* Pull-down limit, three times the pull-up, so OK also needs the mirror
* running. At three, xok2 sits deep in triode, so the copies' mismatch moves
* oks, and with it the trip, only a little.
xok2a oks    okm    VSSA   VSSA sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xok2b oks    okm    VSSA   VSSA sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xok2c oks    okm    VSSA   VSSA sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xok5a okm    PB     VDDA   VDDA sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xok5b okm    PB     VDDA   VDDA sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xok6a okm    okm    VSSA   VSSA sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
xok6b okm    okm    VSSA   VSSA sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
* I_B/2 pull-up, two units for matching
xok3a okd    PB     VDDA   VDDA sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xok3b okd    PB     VDDA   VDDA sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
* holds okd high while the mirror is still off
xok4  okd    VSSA   VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* okd follows a fast supply ramp, so OK stays low on the way up
xcok  okd    VDDA   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* output inverter, minimum size
xokp  OK     okd    VDDA   VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xokn  OK     okd    VSSA   VSSA sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
.ends refbuf_bias
