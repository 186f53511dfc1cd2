refbuf two wakes with RANGE changed between them, whole circuit
* ---------------------------------------------------------------------------
* wake_range.sp -- recalibration after a change of load range
* ---------------------------------------------------------------------------
* The first wake runs in first_range and the second in the other range.
* Each range has its own SAR load, as a SAR with one more bit would be
* reconfigured in sleep, and only the one in use tracks.
.param vin=0.3 first_range=0
.param cload_low=6e-12 cload_high=12e-12
.param second_range={1-first_range}
.param t_change=6.6u
.include ../cells/refbuf_top.spice
.include load.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* EN high at 1 us and 6.8 us, RANGE and the loads changed in the sleep
* between. Each READY comes at most 4.2 us after its EN.
ven_src  en_src  0 pwl(0 0 1u 0 1.001u {vddd} 6.4u {vddd} 6.401u 0 6.8u 0 6.801u {vddd})
vclk_src clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
xen_buf  en_src  0 0 vddd vddd en  sky130_fd_sc_hd__buf_2
xclk_buf clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
vrange_src range_src 0 pwl(0 {first_range*vddd} {t_change} {first_range*vddd}
+                          {t_change + 1n} {second_range*vddd})
xrange_buf range_src 0 0 vddd vddd range sky130_fd_sc_hd__buf_2

vtap tap 0 {vin}
rtap tap vin 10k

* ---------------------------------------------------------------------------
* Circuit and loads
* ---------------------------------------------------------------------------
xdut vdda 0 vddd 0 en clk range vin vout trim0 trim1 trim2 trim3 trim4 trim5 ready
+    refbuf_top

vtrack_low    track_low    0 pwl(0 {(1-first_range)*vdd} {t_change} {(1-first_range)*vdd}
+                                {t_change + 1n} {(1-second_range)*vdd})
vtrack_low_b  track_low_b  0 pwl(0 {first_range*vdd} {t_change} {first_range*vdd}
+                                {t_change + 1n} {second_range*vdd})
xload_low  vout vdda 0 track_low  track_low_b  refbuf_load scale=1 csar={cload_low}
xload_high vout vdda 0 track_low_b track_low   refbuf_load scale=2 csar={cload_high} cwire=0

* Pin loads of the digital outputs
cready ready 0 10f
ctrim0 trim0 0 10f
ctrim1 trim1 0 10f
ctrim2 trim2 0 10f
ctrim3 trim3 0 10f
ctrim4 trim4 0 10f
ctrim5 trim5 0 10f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* KLU takes about a third off the run against Sparse, with the same figures
.option klu

.control
set wr_vecnames
set wr_singlescale
save en ready vout vin vdda#branch trim0 trim1 trim2 trim3 trim4 trim5
tran 10n 12.3u
wrdata wake.txt v(en) v(ready) v(vout) v(vin) i(vdda) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc

.end
