refbuf wake cut short, second wake and sleep entry, whole circuit
* ---------------------------------------------------------------------------
* wake_cut.sp -- tap during a cut wake and a sleep entry
* ---------------------------------------------------------------------------
.param cload=6e-12 track=1 vin=0.3 range=0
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
* EN falls in the amplifying cycle of the third trial at ss_cold, returns
* after a short sleep, and falls for good about 1.15 us after the second
* READY
ven_src  en_src  0 pwl(0 0 1u 0 1.001u {vddd} 2.8u {vddd} 2.801u 0 3.2u 0 3.201u {vddd}
+                      8u {vddd} 8.001u 0)
vclk_src clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
xen_buf  en_src  0 0 vddd vddd en  sky130_fd_sc_hd__buf_2
xclk_buf clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
vrange_src range_src 0 {range*vddd}
xrange_buf range_src 0 0 vddd vddd range sky130_fd_sc_hd__buf_2

vtap tap 0 {vin}
rtap tap vin 10k

* ---------------------------------------------------------------------------
* Circuit and load
* ---------------------------------------------------------------------------
xdut vdda 0 vddd 0 en clk range vin vout trim0 trim1 trim2 trim3 trim4 trim5 ready
+    refbuf_top

vtrack   track_g  0 {track*vdd}
vtrack_b track_gb 0 {(1-track)*vdd}
xload vout vdda 0 track_g track_gb refbuf_load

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
tran 10n 9.1u
wrdata wake.txt v(en) v(ready) v(vout) v(vin) i(vdda) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc

.end
