refbuf trim DAC sweep in unity gain
* ---------------------------------------------------------------------------
* trim.sp -- closed-loop offset at every trim code
* ---------------------------------------------------------------------------
.param cload=6e-12 track=1 vin=0.3
.param code=32
.param b0={floor(code/1)-2*floor(code/2)}   b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}   b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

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
xbcal cal_in 0 0 vddd vddd cal   sky130_fd_sc_hd__buf_2
xical cal    0 0 vddd vddd cal_b sky130_fd_sc_hd__inv_1
xbrst rst_in 0 0 vddd vddd rst   sky130_fd_sc_hd__buf_2
xirst rst    0 0 vddd vddd rst_b sky130_fd_sc_hd__inv_1

* code bits, HALF low
vd0 d0_in 0 {b0*vddd}
vd1 d1_in 0 {b1*vddd}
vd2 d2_in 0 {b2*vddd}
vd3 d3_in 0 {b3*vddd}
vd4 d4_in 0 {b4*vddd}
vd5 d5_in 0 {b5*vddd}
vhf hf_in 0 0
xbd0 d0_in 0 0 vddd vddd d0   sky130_fd_sc_hd__buf_2
xid0 d0_in 0 0 vddd vddd d0_b sky130_fd_sc_hd__inv_1
xbd1 d1_in 0 0 vddd vddd d1   sky130_fd_sc_hd__buf_2
xid1 d1_in 0 0 vddd vddd d1_b sky130_fd_sc_hd__inv_1
xbd2 d2_in 0 0 vddd vddd d2   sky130_fd_sc_hd__buf_2
xid2 d2_in 0 0 vddd vddd d2_b sky130_fd_sc_hd__inv_1
xbd3 d3_in 0 0 vddd vddd d3   sky130_fd_sc_hd__buf_2
xid3 d3_in 0 0 vddd vddd d3_b sky130_fd_sc_hd__inv_1
xbd4 d4_in 0 0 vddd vddd d4   sky130_fd_sc_hd__buf_2
xid4 d4_in 0 0 vddd vddd d4_b sky130_fd_sc_hd__inv_1
xbd5 d5_in 0 0 vddd vddd d5   sky130_fd_sc_hd__buf_2
xid5 d5_in 0 0 vddd vddd d5_b sky130_fd_sc_hd__inv_1
xbhf hf_in 0 0 vddd vddd half   sky130_fd_sc_hd__buf_2
xihf hf_in 0 0 vddd vddd half_b sky130_fd_sc_hd__inv_1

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
xota  vdda 0 vin inn vo vout pb cal cal_b rst rst_b on on_b trima trimb refbuf_ota
xcal  vdda 0 vin vout inn cal cal_b refbuf_cal
xtrim vdda 0 pb on on_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b
+     half half_b trima trimb refbuf_trim

* ---------------------------------------------------------------------------
* Code sweep
* ---------------------------------------------------------------------------
* Each code is a fresh operating point of the same circuit, so a mismatch
* sample keeps its draw over the whole sweep.
.control
shell rm -f trim.txt
set code = 0
repeat 64
  alterparam code = $code
  reset
  op
  let offset = v(vout) - v(vin)
  echo "$code $&offset" >> trim.txt
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
