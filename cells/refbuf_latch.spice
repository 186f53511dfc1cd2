* ---------------------------------------------------------------------------
* refbuf_latch.spice -- StrongARM comparator with an SR latch
* ---------------------------------------------------------------------------
.subckt refbuf_latch VDDA VSSA INP INN STROBE CMP RST RST_B

* strobe inverter, slow pull-down so the tail turns on over about 1 ns
xsip  strobe_b STROBE   VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xsin  strobe_b STROBE   VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* StrongARM core
* ---------------------------------------------------------------------------
* Tail switch, weak on purpose. A faster tail decides within one simulator
* step, and the transient can then land in the wrong state.
xtail tail     strobe_b VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
* LVT pair, since a 0.75 V input leaves 0.87 V of VSG at ss_cold and 1.62 V.
* 5.6 um2 a side, eight times the first pair, because its offset divided by
* the gain of about 230 to VO set the decision spread. The kickback onto VO
* grows to about 0.1 V, but it comes after the decision and the next reset
* clears it.
xina  da       INP      tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8    l=0.7  ad=2.32  as=2.32  pd=16.58 ps=16.58
xinb  db       ref      tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8    l=0.7  ad=2.32  as=2.32  pd=16.58 ps=16.58
* cross-coupled pairs, minimum length for regeneration speed
xpa   oa       ob       da   VDDA sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xpb   ob       oa       db   VDDA sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xna   oa       ob       VSSA VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnb   ob       oa       VSSA VSSA sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* precharge to VSSA while STROBE is low, minimum size
xrda  da       strobe_b VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdb  db       strobe_b VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xroa  oa       strobe_b VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrob  ob       strobe_b VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------------------
* NOR latch, set by ob (INP above ref) and reset by oa
* ---------------------------------------------------------------------------
* PMOS at twice the NMOS width for a mid-supply threshold; L = 0.5 cuts the
* leakage at ff_hot to a few nA
xq1p  cmp_m    oa       VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
xq2p  CMP      qb       cmp_m VDDA sky130_fd_pr__pfet_01v8    w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
xq1n  CMP      oa       VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xq2n  CMP      qb       VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1p  qb_m     ob       VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
xb2p  qb       CMP      qb_m VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
xb1n  qb       ob       VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2n  qb       CMP      VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Reference input
* ---------------------------------------------------------------------------
* The pair compares INP with ref, a capacitor matched to Cs that holds the
* level of INN from the end of RST. Both inputs float through STROBE, so the
* kick of each decision stays on them and returns when STROBE falls. ref
* floats between calibrations, and the entry holds RST for two cycles
* before the first trial.
xcr   ref      VSSA     sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* tie to INN while RST is high, the size of the amplifier's VO switch, so the
* charge of both at the end of RST is common mode
xrfn  ref      RST      INN  VSSA sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xrfp  ref      RST_B    INN  VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
cwoa  oa       VSSA 2f
cwob  ob       VSSA 2f
cwcmp CMP      VSSA 5f
cwref ref      VSSA 3f
.ends refbuf_latch
