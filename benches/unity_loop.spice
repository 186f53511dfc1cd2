* ---------------------------------------------------------------------------
* unity_loop.spice -- buffer in unity gain with Tian's probe at VOUT
* ---------------------------------------------------------------------------
* The including deck sets cload, track, vin, tian_v and tian_i.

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
xcal  vdda 0 vin fb inn cal_b cal cal cal_b refbuf_cal
xtrim vdda 0 pb on on_b d_lo d_lo d_lo d_lo d_lo d_hi d_lob d_lob d_lob d_lob d_lob d_hib
+     d_lo d_lob trima trimb refbuf_trim
* latch on VO, held in precharge
xlatch vdda 0 vo vo d_lo cmp rst rst_b refbuf_latch

* Tian probe, fb side to the feedback switch
Vtian fb vout dc 0 ac {tian_v}
Itian 0 fb dc 0 ac {tian_i}
