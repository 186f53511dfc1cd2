refbuf trim DAC sweep in unity gain
* ---------------------------------------------------------------------------
* trim.sp -- closed-loop offset at every trim code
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

* code bits from the sweep index in Gray order, HALF low
* Consecutive points differ in one bit, so each operating point of the sweep
* starts from a neighbouring state.
.func bit(x, weight) {floor(x/weight + 1e-3) - 2*floor(x/(2*weight) + 1e-3)}
.func gray(x, weight) {bit(x, weight) + bit(x, 2*weight) - 2*bit(x, weight)*bit(x, 2*weight)}
vindex index 0 0
bd0 d0_in 0 v = {vddd} * gray(v(index), 1)
bd1 d1_in 0 v = {vddd} * gray(v(index), 2)
bd2 d2_in 0 v = {vddd} * gray(v(index), 4)
bd3 d3_in 0 v = {vddd} * gray(v(index), 8)
bd4 d4_in 0 v = {vddd} * gray(v(index), 16)
bd5 d5_in 0 v = {vddd} * gray(v(index), 32)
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
xota  vdda 0 vin inn vo vout pb cal cal_b rst rst_b on on_b trima trimb rng rng_b refbuf_ota
xcal  vdda 0 vin vout inn cal_b cal cal cal_b refbuf_cal
xtrim vdda 0 pb on on_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b
+     half half_b trima trimb refbuf_trim

* ---------------------------------------------------------------------------
* Code sweep
* ---------------------------------------------------------------------------
* One DC sweep keeps the mismatch sample's draw over every code. The code of
* each point is read back from the bit inputs.
.control
shell rm -f trim.txt
dc vindex 0 63 1
let offset = v(vout) - v(vin)
let code = (32*v(d5_in) + 16*v(d4_in) + 8*v(d3_in) + 4*v(d2_in) + 2*v(d1_in) + v(d0_in)) / v(vddd)
let point = 0
while point < length(offset)
  let at_code = floor(code[point] + 0.5)
  let at_offset = offset[point]
  echo "$&at_code $&at_offset" >> trim.txt
  let point = point + 1
end
.endc
.end
