refbuf wake from sleep, whole circuit with the sequencer
* ---------------------------------------------------------------------------
* wake.sp -- enable to ready, offset and active current
* ---------------------------------------------------------------------------
.param cload=6e-12 track=1 vin=0.3 range=0
* iforce forces a pre-trim offset as the mirror's own mismatch would: half
* of it is drawn out of v1 and half fed into the mirror's diode node, the
* two nodes that the trim DAC steers, so the first stage's total current
* and the reset level stay as they are. 1.07 uA over gm1 of 134 uS is about
* 8 mV at tt. It is zero unless a row sets it.
.param iforce=0
* max_step above zero limits the time step, to check the latch decisions
* against the default step
.param max_step=0
.csparam max_step={max_step}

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
ven_src  en_src  0 pwl(0 0 1u 0 1.001u {vddd})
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

* Forced pre-trim offset into v1 of the amplifier
iforce_b xdut.trimb 0 {iforce/2}
iforce_a 0 xdut.trima {iforce/2}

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

* READY comes at most 4.2 us after EN (range 1, ss_cold) and the offset is
* sampled 1 us later, so the run ends at 6.5 us.
.control
set wr_vecnames
set wr_singlescale
save en ready vout vin vdda#branch trim0 trim1 trim2 trim3 trim4 trim5
if max_step > 0
  tran 10n 6.5u 0 $&max_step
else
  tran 10n 6.5u
end
wrdata wake.txt v(en) v(ready) v(vout) v(vin) i(vdda) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc

.end
