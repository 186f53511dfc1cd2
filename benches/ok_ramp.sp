refbuf OK level on a slow supply ramp, drawn bias block alone
* ---------------------------------------------------------------------------
* ok_ramp.sp -- VDDA at which OK rises on a 100 us ramp
* ---------------------------------------------------------------------------
.param vtop  = 1.98
.param vlow  = 1.62
.param tramp = 100u

* The core current where OK rises is compared with its value at the lowest
* supply of the operating range.
.csparam t_stop    = {tramp + 2u}
.csparam t_end     = {tramp + 1u}
.csparam t_low     = {tramp * vlow / vtop}
.csparam t_floor   = {tramp * 0.7 / vtop}

* ---------------------------------------------------------------------------
* Supplies and enable
* ---------------------------------------------------------------------------
* Both supplies ramp to the top of the range at every corner, so a die whose
* OK rises above its corner's supply still gives a level. EN follows VDDD.
vdda vdda 0 pwl(0 0 {tramp} {vtop})
vddd vddd 0 pwl(0 0 {tramp} {vtop})
xbon vddd   0 0 vddd vddd on   sky130_fd_sc_hd__buf_2
xion on     0 0 vddd vddd on_b sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Bias block and its load
* ---------------------------------------------------------------------------
xdut vdda 0 on on_b pb ok refbuf_bias

* tail (two units) and M6 (sixteen units) of the amplifier
xtail copy pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=18
vcopy copy 0 0
xbok ok 0 0 vddd vddd ok_d sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
option klu
save vdda ok xdut.rb_hi xdut.rb_lo
tran 100n $&t_stop

* First rise of OK above 0.7 V of supply, where the inverter can switch, so
* a rise that falls back again is judged at its own level
let ok_rel = v(ok) - 0.5 * v(vdda)
meas tran t_ok when ok_rel=0 rise=1 from=$&t_floor
meas tran vdda_ok_v find v(vdda) at=t_ok

let i_rb = v(xdut.rb_hi) - v(xdut.rb_lo)
meas tran i_ok find i_rb at=t_ok
meas tran i_low find i_rb at=$&t_low
let ib_ok_pct = 100 * i_ok / i_low

* OK must still be high at the end of the ramp
meas tran ok_end find ok_rel at=$&t_end
if ok_end lt 0
  echo "error: OK is low at the top of the ramp"
end
print vdda_ok_v ib_ok_pct
.endc

.end
