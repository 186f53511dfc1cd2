refbuf loop gain in unity gain, Tian probe at VOUT
* ---------------------------------------------------------------------------
* loop.sp -- loop gain of the buffer in unity gain
* ---------------------------------------------------------------------------
.param cload=6e-12 track=1 vin=0.3 range=0
.param tian_v=1 tian_i=0
.include benches/unity_loop.spice

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------
* Only terminal quantities are read here, so the deck runs on extracted cells.
.control
ac dec 20 100 1G
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 20 100 1G
set wr_vecnames
set wr_singlescale
wrdata tian.txt ac1.v(fb) ac1.i(vtian) ac2.v(fb) ac2.i(vtian)
.endc
.end
