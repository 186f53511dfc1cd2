refbuf power-down current, whole circuit held in sleep
* ---------------------------------------------------------------------------
* powerdown.sp -- analog supply current with EN low
* ---------------------------------------------------------------------------
.param cload=6e-12 track=1 vin=0.3 range=0

.include ../cells/refbuf_top.spice
.include load.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
ven_src  en_src  0 0
vclk_src clk_src 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
xen_buf  en_src  0 0 vddd vddd en  sky130_fd_sc_hd__buf_2
xclk_buf clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
vrange_src range_src 0 {range*vddd}
xrange_buf range_src 0 0 vddd vddd range sky130_fd_sc_hd__buf_2

vtap tap 0 {vin}
rtap tap vin 10k

* ---------------------------------------------------------------------------
* Circuit and load
* ---------------------------------------------------------------------------
xdut vdda 0 vddd 0 en clk range vin vout trim0 trim1 trim2 trim3 trim4 trim5 ready
+    refbuf_top

vtrack   track_g  0 {track*vdd}
vtrack_b track_gb 0 {(1-track)*vdd}
xload vout vdda 0 track_g track_gb refbuf_load

cready ready 0 10f
ctrim0 trim0 0 10f
ctrim1 trim1 0 10f
ctrim2 trim2 0 10f
ctrim3 trim3 0 10f
ctrim4 trim4 0 10f
ctrim5 trim5 0 10f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The current is averaged over a transient, because an operating point that
* fails falls back to a transient solution without notice.
.control
save vdda#branch
tran 5n 3u 2u
let charge = integ(i(vdda))
let last = length(charge) - 1
let ipd_ua = abs(charge[last]) / (time[last] - time[0]) * 1e6
print ipd_ua
.endc

.end
