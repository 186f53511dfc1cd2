* ---------------------------------------------------------------------------
* refbuf_trim.spice -- steered 6-bit trim DAC and its reference
* ---------------------------------------------------------------------------
.subckt refbuf_trim VDDA VSSA PB ON ON_B D0 D1 D2 D3 D4 D5 D0_B D1_B D2_B D3_B
+                   D4_B D5_B HALF HALF_B TRIMA TRIMB

* ---------------------------------------------------------------------------
* CTAT reference, VGS across a poly resistor
* ---------------------------------------------------------------------------
* W/L = 0.5 at 1 uA, moderate inversion, so its gm stays low against the
* follower's and the loop needs only a small capacitor at ctat_b
xvgs       ctat_b    rctat_hi  VSSA      VSSA  sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
* wide, for the gm that keeps rctat_hi the fast node
xfollow    ctat_pc   ctat_b    rctat_hi  VSSA  sky130_fd_pr__nfet_01v8     w=8     l=1     ad=2.32   as=2.32   pd=16.58  ps=16.58
* LVT, so xfollow keeps 0.15 V across it at ss_cold and 1.62 V
xcdiode    ctat_pc   ctat_pc   VDDA      VDDA  sky130_fd_pr__pfet_01v8_lvt w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58
xcmirror   ctat_b    ctat_pc   VDDA      VDDA  sky130_fd_pr__pfet_01v8_lvt w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58
* 600 kOhm in six segments, VGS/R near 1 uA
xrctat1    rctat_hi  rctat_1   VSSA      sky130_fd_pr__res_high_po w=0.35 l=100
xrctat2    rctat_1   rctat_2   VSSA      sky130_fd_pr__res_high_po w=0.35 l=100
xrctat3    rctat_2   rctat_3   VSSA      sky130_fd_pr__res_high_po w=0.35 l=100
xrctat4    rctat_3   rctat_4   VSSA      sky130_fd_pr__res_high_po w=0.35 l=100
xrctat5    rctat_4   rctat_5   VSSA      sky130_fd_pr__res_high_po w=0.35 l=100
xrctat6    rctat_5   rctat_lo  VSSA      sky130_fd_pr__res_high_po w=0.35 l=100
* sleep switch, about 1 kOhm, so under 0.2% of the resistor
xrgate     rctat_lo  ON        VSSA      VSSA  sky130_fd_pr__nfet_01v8     w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
* about 100 fF, the dominant pole; ctat_b must stay slower than rctat_hi or
* the loop rings and falls back to its zero-current state
xcstab     ctat_b    VSSA      sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* start-up: xkick lifts ctat_b from the bias until the core current, copied by
* xsense, outweighs xsenseload
* copy of xcdiode
xsense     su        ctat_pc   VDDA      VDDA  sky130_fd_pr__pfet_01v8_lvt w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58
* a third of the working current, so the kick lets go early
xsenseload su        ref_sum   VSSA      VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=4     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* I_B/2 at most, lifts ctat_b in about 50 ns
xklimit    kick_s    PB        VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
* minimum size switch
xkick      ctat_b    su        kick_s    VDDA  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ---------------------------------------------------------------------------
* Reference sum and DAC gate line
* ---------------------------------------------------------------------------
* PTAT share, I_B/5 at the bias mirror's own L
xptat      ref_sum   PB        VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=3.15  l=0.5   ad=0.9135 as=0.9135 pd=6.88   ps=6.88
* CTAT share, 3.7 times the core current; the ratio of the two shares holds
* the step within 0.34 to 0.41 mV over process, temperature and input level
xctat      ref_sum   ctat_pc   VDDA      VDDA  sky130_fd_pr__pfet_01v8_lvt w=14.8  l=2     ad=4.292  as=4.292  pd=30.18  ps=30.18
* sum, about 6 uA
xsumd      ref_sum   ref_sum   VSSA      VSSA  sky130_fd_pr__nfet_01v8     w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58
* 0.8 of the sum into the gate line
xsumm      dac_g     ref_sum   VSSA      VSSA  sky130_fd_pr__nfet_01v8     w=3.2   l=2     ad=0.928  as=0.928  pd=6.98   ps=6.98
* gate-line diode, 4.7 uA at tt for 23 nA units (step 0.36 mV); short L keeps
* its own capacitance small against the units' 5 pF
xgdiode    dac_g     dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=97    l=2     ad=28.13  as=28.13  pd=194.58 ps=194.58

* Boost at wake. dac_g starts at VDDA and the diode alone would take about
* 1 us to bring it down. xboost pulls it down until the replica carries
* about a third of its final current, then the NOR lets go and the diode
* settles the rest.
* xgdiode scaled by 1/12
xreplica   boost_s   dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58
* sets the release point
xrsink     boost_s   ref_sum   VSSA      VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=16    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* NOR of boost_s and ON_B, minimum size
xbnorp1    boost_m   ON_B      VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xbnorp2    boost_g   boost_s   boost_m   VDDA  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xbnorn1    boost_g   boost_s   VSSA      VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xbnorn2    boost_g   ON_B      VSSA      VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* L = 2 limits the pull-down, so dac_g overshoots the release point by
* only tens of mV
xboost     dac_g     boost_g   VSSA      VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=2     ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ---------------------------------------------------------------------------
* Sleep
* ---------------------------------------------------------------------------
* minimum size, the nodes only need holding
xoffpc     ctat_pc   ON        VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffb      ctat_b    ON_B      VSSA      VSSA  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffr      rctat_hi  ON_B      VSSA      VSSA  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffsu     su        ON        VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoffpt     ref_sum   ON_B      VSSA      VSSA  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffbs     boost_s   ON_B      VSSA      VSSA  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* twice the width, for the gate line's 5 pF
xoffdg     dac_g     ON        VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---------------------------------------------------------------------------
* Units and steering
* ---------------------------------------------------------------------------
* Each unit is 13 um2 for a 2.4% current spread. A set bit steers its units
* into TRIMB, a clear bit into TRIMA. The switches are NMOS, because TRIMA
* and TRIMB sit near 0.5 V, and of minimum size to keep charge and
* capacitance off v1.

* begin of rows typed out by trim_units.py
* bit 0, 1 unit
xu0_0      bit0      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsa0       bit0      D0_B      TRIMA     VSSA  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xsb0       bit0      D0        TRIMB     VSSA  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* bit 1, 2 units
xu1_0      bit1      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu1_1      bit1      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsa1       bit1      D1_B      TRIMA     VSSA  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xsb1       bit1      D1        TRIMB     VSSA  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* bit 2, 4 units
xu2_0      bit2      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu2_1      bit2      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu2_2      bit2      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu2_3      bit2      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsa2       bit2      D2_B      TRIMA     VSSA  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xsb2       bit2      D2        TRIMB     VSSA  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* bit 3, 8 units
xu3_0      bit3      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu3_1      bit3      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu3_2      bit3      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu3_3      bit3      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu3_4      bit3      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu3_5      bit3      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu3_6      bit3      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu3_7      bit3      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsa3       bit3      D3_B      TRIMA     VSSA  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xsb3       bit3      D3        TRIMB     VSSA  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* bit 4, 16 units
xu4_0      bit4      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4_1      bit4      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4_2      bit4      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4_3      bit4      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4_4      bit4      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4_5      bit4      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4_6      bit4      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4_7      bit4      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4_8      bit4      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4_9      bit4      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4_10     bit4      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4_11     bit4      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4_12     bit4      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4_13     bit4      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4_14     bit4      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4_15     bit4      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsa4       bit4      D4_B      TRIMA     VSSA  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xsb4       bit4      D4        TRIMB     VSSA  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* bit 5, 32 units
xu5_0      bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_1      bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_2      bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_3      bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_4      bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_5      bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_6      bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_7      bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_8      bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_9      bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_10     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_11     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_12     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_13     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_14     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_15     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_16     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_17     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_18     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_19     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_20     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_21     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_22     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_23     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_24     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_25     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_26     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_27     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_28     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_29     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_30     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xu5_31     bit5      dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsa5       bit5      D5_B      TRIMA     VSSA  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xsb5       bit5      D5        TRIMB     VSSA  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
* end of rows typed out by trim_units.py

* half step, two units in series for half a unit; HALF steers it into TRIMA,
* which raises the offset by half a step
xh1        half_mid  dac_g     VDDA      VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xh2        bith      dac_g     half_mid  VDDA  sky130_fd_pr__pfet_01v8     w=1     l=13    ad=0.29   as=0.29   pd=2.58   ps=2.58
xha        bith      HALF      TRIMA     VSSA  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xhb        bith      HALF_B    TRIMB     VSSA  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
* gate line across 65 units
cwg        dac_g     VDDA      100f
cwa        TRIMA     VSSA      10f
cwb        TRIMB     VSSA      10f
cwr        rctat_hi  VSSA      10f
cwc        ctat_b    VSSA      5f
.ends refbuf_trim
