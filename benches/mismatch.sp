refbuf offset before trim, code 32 in unity gain
* ---------------------------------------------------------------------------
* mismatch.sp -- closed-loop offset at mid-code
* ---------------------------------------------------------------------------
.param cload=6e-12 track=1 vin=0.3 range=0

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

* code 32 and HALF low: D5 high, every other bit low
vlow low_in 0 0
vd5  d5_in  0 {vddd}
xblo low_in 0 0 vddd vddd low   sky130_fd_sc_hd__buf_2
xilo low_in 0 0 vddd vddd low_b sky130_fd_sc_hd__inv_1
xbd5 d5_in  0 0 vddd vddd d5    sky130_fd_sc_hd__buf_2
xid5 d5_in  0 0 vddd vddd d5_b  sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Input and load
* ---------------------------------------------------------------------------
vsrc vin_src 0 {vin}
rsrc vin_src vin 10k

.include benches/load.spice
vtrk  track_g  0 {track*vdd}
vtrkb track_gb 0 {(1-track)*vdd}
xload vout vdda 0 track_g track_gb refbuf_load

* ---------------------------------------------------------------------------
* Buffer
* ---------------------------------------------------------------------------
xbias vdda 0 on on_b pb ok refbuf_bias
xota  vdda 0 vin inn vo vout pb cal cal_b rst rst_b on on_b trima trimb rng rng_b refbuf_ota
xcal  vdda 0 vin vout inn cal_b cal cal cal_b refbuf_cal
xtrim vdda 0 pb on on_b low low low low low d5 low_b low_b low_b low_b low_b d5_b
+     low low_b trima trimb refbuf_trim

* ---------------------------------------------------------------------------
* Offset
* ---------------------------------------------------------------------------
.control
op
let vos_mv = 1000*(v(vout) - v(vin))
print vos_mv
.endc
.end
