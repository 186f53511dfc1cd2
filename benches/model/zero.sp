refbuf model, gm5, Rc and Cc behind the compensation zero
* ---------------------------------------------------------------------------
* zero.sp -- output-stage gm and copies of Rc and Cc
* ---------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include logic_cells.spice
.param cload=@CLOAD@ track=1 vin=0.75 range=@RANGE@
.param tian_v=0 tian_i=0 inject=5u
.include benches/unity_loop.spice

* The loop holds VOUT, so a current pushed into it is taken up by M5 alone
* and v1 moves by the current over gm5.
iinj 0 vout dc {inject}

* ---------------------------------------------------------------------------
* Copies of the amplifier's own Rc and Cc
* ---------------------------------------------------------------------------
vrc rc_end 0 dc 0.1
@RC_COPY@
vcc cc_top 0 dc 0 ac 1
@CC_COPY@

.control
op
let v1 = v(trimb)
let rc = 0.1 / abs(i(vrc))
echo "rc $&rc" > zero.txt
echo "v1 5e-6 $&v1" >> zero.txt
alterparam inject=-5u
reset
op
let v1 = v(trimb)
echo "v1 -5e-6 $&v1" >> zero.txt
ac lin 1 1meg 1meg
let cc = abs(imag(i(vcc))) / (2 * pi * 1e6)
echo "cc $&cc" >> zero.txt
.endc
.end
