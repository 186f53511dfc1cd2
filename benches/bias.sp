refbuf bias start-up after ON, drawn bias block alone
* ---------------------------------------------------------------------------
* bias.sp -- core current one microsecond after ON rises
* ---------------------------------------------------------------------------
.param en_dc = {vddd}
.param t_on  = 1u

* The transient runs 1 us past the check, because its last point read up
* to 4% off in this deck.
.csparam t_check = {t_on + 1u}
.csparam t_stop  = {t_on + 2u}

* ---------------------------------------------------------------------------
* Supplies and enable
* ---------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* ON is held high for the operating point and pulses up at t_on in the
* transient, through the same buffer and inverter as the top level.
ven_src en_src 0 pulse({en_dc} {vddd} {t_on} 1n 1n 1 2)
xbon en_src 0 0 vddd vddd on   sky130_fd_sc_hd__buf_2
xion on     0 0 vddd vddd on_b sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Bias block and its load
* ---------------------------------------------------------------------------
xdut vdda 0 on on_b pb ok refbuf_bias

* PB drives the tail (two units) and M6 (sixteen units) of the amplifier,
* each the size of the PMOS diode, so the load copies carry 18 I_B.
xtail copy pb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=18
vcopy copy 0 {vdd/2}
xbok ok 0 0 vddd vddd ok_d sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
save vcopy#branch
op
let ib_op = abs(i(vcopy)) / 18
alterparam en_dc = 0
reset
tran 5n $&t_stop
meas tran icopy find vcopy#branch at=$&t_check
let ib_ua = op1.ib_op * 1e6
let ib_pct = 100 * abs(icopy) / 18 / op1.ib_op
print ib_ua ib_pct
.endc

.end
