refbuf amplifier open-loop DC gain, CAL low, DC servo on INN
* ---------------------------------------------------------------------------
* ota.sp -- open-loop gain of the drawn amplifier and bias
* ---------------------------------------------------------------------------
.param vin=0.3 range=0

* ---------------------------------------------------------------------------
* Supplies and controls
* ---------------------------------------------------------------------------
vdda  vdda  0 {vdd}
von   on    0 {vdd}
vonb  on_b  0 0
vcal  cal   0 0
vcalb cal_b 0 {vdd}
vrst  rst   0 0
vrstb rst_b 0 {vdd}
vrng  rng   0 {range*vdd}
vrngb rng_b 0 {(1-range)*vdd}

* ---------------------------------------------------------------------------
* Input and servo
* ---------------------------------------------------------------------------
vsrc vin_src 0 dc {vin} ac 1
rsrc vin_src vin 10k

* The servo closes the loop at DC only, 1e9 s, so INN is held at AC
* ground from well below 1 Hz and the amplifier's own offset is nulled.
rsrv vout inn 1g
csrv inn  0   1

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------
xbias vdda 0 on on_b pb ok refbuf_bias
xota  vdda 0 vin inn vo vout pb cal cal_b rst rst_b on on_b trima trimb rng rng_b refbuf_ota

* ---------------------------------------------------------------------------
* Gain
* ---------------------------------------------------------------------------
.control
op
let vout_v = v(vout)
print vout_v
ac lin 1 1 1
let a0_db = db(mag(v(vout)/v(vin)))
print a0_db
.endc
.end
