* ---------------------------------------------------------------------------
* die_circuit.spice -- amplifier, DAC, latch and switches of one die
* ---------------------------------------------------------------------------
* The including deck sets cload, track, vin, calmode, halfmode, pre_code,
* test_code, xoff and tp. calmode = 0 gives the closed loop at test_code,
* calmode = 1 a trial at pre_code followed by one at test_code. A DC sweep
* of vindex from 0 to 13 steps through the operating points of the model,
* with test_code = 0 and halfmode = 0. At index 0 it adds nothing.
*
* Each instance draws its mismatch in netlist order. The instances up to
* xtrim follow the mismatch bench's order, with the buffers of D0 and D5 in
* the place of that bench's LOW and D5 buffers, and every other instance
* comes after them, so a seed gives that bench's die.

* First trial from a rail, then the test trial, as in the calpath bench
.param c0={calmode*pre_code + (1-calmode)*test_code}
.param a0={floor(c0/1)-2*floor(c0/2)}   a1={floor(c0/2)-2*floor(c0/4)}
.param a2={floor(c0/4)-2*floor(c0/8)}   a3={floor(c0/8)-2*floor(c0/16)}
.param a4={floor(c0/16)-2*floor(c0/32)} a5={floor(c0/32)-2*floor(c0/64)}
.param b0={floor(test_code/1)-2*floor(test_code/2)}   b1={floor(test_code/2)-2*floor(test_code/4)}
.param b2={floor(test_code/4)-2*floor(test_code/8)}   b3={floor(test_code/8)-2*floor(test_code/16)}
.param b4={floor(test_code/16)-2*floor(test_code/32)} b5={floor(test_code/32)-2*floor(test_code/64)}

* ---------------------------------------------------------------------------
* Supplies and controls
* ---------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

ven  en_in  0 {vddd}
vcal cal_in 0 {calmode*vddd}
vhf  hf_set 0 {halfmode*vddd}
vrst rst_in 0 pwl(0 {calmode*vddd} 20n {calmode*vddd} 21n 0 {tp} 0 {tp+1n} {calmode*vddd}
+                 {tp+100n} {calmode*vddd} {tp+101n} 0)
vstb stb_in 0 pwl(0 0 120n 0 121n {calmode*vddd} {tp} {calmode*vddd} {tp+1n} 0
+                 {tp+200n} 0 {tp+201n} {calmode*vddd})
xbon  en_in  0 0 vddd vddd on     sky130_fd_sc_hd__buf_2
xion  on     0 0 vddd vddd on_b   sky130_fd_sc_hd__inv_1
vrng  rng_in 0 {range*vddd}
xbrng rng_in 0 0 vddd vddd rng   sky130_fd_sc_hd__buf_2
xirng rng    0 0 vddd vddd rng_b sky130_fd_sc_hd__inv_1
xbcal cal_in 0 0 vddd vddd cal    sky130_fd_sc_hd__buf_2
xical cal    0 0 vddd vddd cal_b  sky130_fd_sc_hd__inv_1
xbrst rst_in 0 0 vddd vddd rst    sky130_fd_sc_hd__buf_2
xirst rst    0 0 vddd vddd rst_b  sky130_fd_sc_hd__inv_1

* code bits, first trial then test trial
vd0 d0_set 0 pwl(0 {a0*vddd} {tp} {a0*vddd} {tp+1n} {b0*vddd})
vd1 d1_set 0 pwl(0 {a1*vddd} {tp} {a1*vddd} {tp+1n} {b1*vddd})
vd2 d2_set 0 pwl(0 {a2*vddd} {tp} {a2*vddd} {tp+1n} {b2*vddd})
vd3 d3_set 0 pwl(0 {a3*vddd} {tp} {a3*vddd} {tp+1n} {b3*vddd})
vd4 d4_set 0 pwl(0 {a4*vddd} {tp} {a4*vddd} {tp+1n} {b4*vddd})
vd5 d5_set 0 pwl(0 {a5*vddd} {tp} {a5*vddd} {tp+1n} {b5*vddd})

* Operating points of the model by index. Each point of a DC sweep starts
* from the last, which costs far less than an op after reset.
vindex index 0 0
bcode  code  0 v = pwl(v(index), 0,0, 1,1, 2,2, 3,4, 4,8, 5,16, 6,31,
+                      7,32, 8,32, 9,33, 10,34, 11,36, 12,40, 13,48)
bhalf  hf_in hf_set v = {vddd}*pwl(v(index), 0,0, 7,0, 8,1, 9,0, 13,0)
bd0    d0_in d0_set v = {vddd}*(floor(v(code)/1+0.01)  - 2*floor(v(code)/2+0.01))
bd1    d1_in d1_set v = {vddd}*(floor(v(code)/2+0.01)  - 2*floor(v(code)/4+0.01))
bd2    d2_in d2_set v = {vddd}*(floor(v(code)/4+0.01)  - 2*floor(v(code)/8+0.01))
bd3    d3_in d3_set v = {vddd}*(floor(v(code)/8+0.01)  - 2*floor(v(code)/16+0.01))
bd4    d4_in d4_set v = {vddd}*(floor(v(code)/16+0.01) - 2*floor(v(code)/32+0.01))
bd5    d5_in d5_set v = {vddd}*(floor(v(code)/32+0.01) - 2*floor(v(code)/64+0.01))
xbd0 d0_in 0 0 vddd vddd d0   sky130_fd_sc_hd__buf_2
xid0 d0_in 0 0 vddd vddd d0_b sky130_fd_sc_hd__inv_1
xbd5 d5_in 0 0 vddd vddd d5   sky130_fd_sc_hd__buf_2
xid5 d5_in 0 0 vddd vddd d5_b sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Input and load
* ---------------------------------------------------------------------------
vsrc  vin_src 0 {vin}
rsrc  vin_src vin 10k
vxoff inp vin {xoff}

vtrk  track_g  0 {track*vdd}
vtrkb track_gb 0 {(1-track)*vdd}
xload vout vdda 0 track_g track_gb refbuf_load

* ---------------------------------------------------------------------------
* Buffer, latch on VO as in calibration
* ---------------------------------------------------------------------------
xbias  vdda 0 on on_b pb ok refbuf_bias
xota   vdda 0 inp inn vo vout pb cal cal_b rst rst_b on on_b trima trimb rng rng_b refbuf_ota
xcal   vdda 0 vin vout inn cal_b cal cal cal_b refbuf_cal
xtrim  vdda 0 pb on on_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b
+      half half_b trima trimb refbuf_trim

* ---------------------------------------------------------------------------
* Logic and latch beyond the mismatch bench
* ---------------------------------------------------------------------------
xbd1  d1_in  0 0 vddd vddd d1     sky130_fd_sc_hd__buf_2
xid1  d1_in  0 0 vddd vddd d1_b   sky130_fd_sc_hd__inv_1
xbd2  d2_in  0 0 vddd vddd d2     sky130_fd_sc_hd__buf_2
xid2  d2_in  0 0 vddd vddd d2_b   sky130_fd_sc_hd__inv_1
xbd3  d3_in  0 0 vddd vddd d3     sky130_fd_sc_hd__buf_2
xid3  d3_in  0 0 vddd vddd d3_b   sky130_fd_sc_hd__inv_1
xbd4  d4_in  0 0 vddd vddd d4     sky130_fd_sc_hd__buf_2
xid4  d4_in  0 0 vddd vddd d4_b   sky130_fd_sc_hd__inv_1
xbhf  hf_in  0 0 vddd vddd half   sky130_fd_sc_hd__buf_2
xihf  hf_in  0 0 vddd vddd half_b sky130_fd_sc_hd__inv_1
xbstb stb_in 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2

xlatch vdda 0 vo vo strobe cmp rst rst_b refbuf_latch
xcmpb  cmp 0 0 vddd vddd cmp_l sky130_fd_sc_hd__buf_2
