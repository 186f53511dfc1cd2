refbuf model, input step in unity gain
* ---------------------------------------------------------------------------
* step.sp -- 0.3 to 0.75 V step of the source and a slew probe
* ---------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include logic_cells.spice
.include benches/load.spice
.param cload=@CLOAD@ track=1 range=@RANGE@

* ---------------------------------------------------------------------------
* Supplies and controls
* ---------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

ven  en_in  0 {vddd}
vcal cal_in 0 0
vrst rst_in 0 0
xbon  en_in  0 0 vddd vddd on    sky130_fd_sc_hd__buf_2
xion  on     0 0 vddd vddd on_b  sky130_fd_sc_hd__inv_1
vrng  rng_in 0 {range*vddd}
xbrng rng_in 0 0 vddd vddd rng   sky130_fd_sc_hd__buf_2
xirng rng    0 0 vddd vddd rng_b sky130_fd_sc_hd__inv_1
xbcal cal_in 0 0 vddd vddd cal   sky130_fd_sc_hd__buf_2
xical cal    0 0 vddd vddd cal_b sky130_fd_sc_hd__inv_1
xbrst rst_in 0 0 vddd vddd rst   sky130_fd_sc_hd__buf_2
xirst rst    0 0 vddd vddd rst_b sky130_fd_sc_hd__inv_1

* trim code 32, HALF and STROBE low
vhi  code_hi 0 {vddd}
vlo  code_lo 0 0
xbhi code_hi 0 0 vddd vddd d_hi  sky130_fd_sc_hd__buf_2
xihi d_hi    0 0 vddd vddd d_hib sky130_fd_sc_hd__inv_1
xblo code_lo 0 0 vddd vddd d_lo  sky130_fd_sc_hd__buf_2
xilo d_lo    0 0 vddd vddd d_lob sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Input and load
* ---------------------------------------------------------------------------
* The step at 100 ns is the one compared with the model. Back at 0.3 V, a
* second rising step to 0.6 V gives the model its slew rate, because the
* rising edge slews at about half the rate of the falling one. 1 ns edges.
vsrc vin_src 0 pwl(0 0.3 100n 0.3 101n 0.75 1.1u 0.75 1.101u 0.3 2.1u 0.3 2.101u 0.6 2.6u 0.6)
rsrc vin_src vin 10k

vtrk  track_g  0 {track*vdd}
vtrkb track_gb 0 {(1-track)*vdd}
xload vout vdda 0 track_g track_gb refbuf_load

* ---------------------------------------------------------------------------
* Buffer
* ---------------------------------------------------------------------------
xbias vdda 0 on on_b pb ok refbuf_bias
xota  vdda 0 vin inn vo vout pb cal cal_b rst rst_b on on_b trima trimb rng rng_b refbuf_ota
xcal  vdda 0 vin vout inn cal_b cal cal cal_b refbuf_cal
xtrim vdda 0 pb on on_b d_lo d_lo d_lo d_lo d_lo d_hi d_lob d_lob d_lob d_lob d_lob d_hib
+     d_lo d_lob trima trimb refbuf_trim
* latch on VO, held in precharge
xlatch vdda 0 vo vo d_lo cmp rst rst_b refbuf_latch

* The band is 0.75 mV at 0.75 V, the default reltol's own size
.option reltol=1e-5

* KLU takes about a third off the run against Sparse, with the same figures
.option klu

.control
set wr_vecnames
set wr_singlescale
save v(vin_src) v(vout)
tran 0.5n 2.6u 0 1n
wrdata step.txt v(vin_src) v(vout)
.endc
.end
