refbuf model, loop gain in unity gain at the top of the input range
* ---------------------------------------------------------------------------
* loop.sp -- Tian loop gain for the model's poles and zero
* ---------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include logic_cells.spice
.param cload=@CLOAD@ track=1 vin=0.75 range=@RANGE@
.param tian_v=1 tian_i=0
.include benches/unity_loop.spice

.control
ac dec 40 100 1G
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 40 100 1G
set wr_vecnames
set wr_singlescale
wrdata tian.txt ac1.v(fb) ac1.i(vtian) ac2.v(fb) ac2.i(vtian)
.endc
.end
