refbuf start-up, supply ramp with EN high, then three wakes
* ---------------------------------------------------------------------------
* startup.sp -- bias and DAC reference after ramps and wakes
* ---------------------------------------------------------------------------
.param cload=6e-12 track=1 vin=0.3 range=0 tramp=1e-4

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* The first wake waits for the power-up hold of the sequencer, which ends
* about 34 us after OK rises on a slow ramp. The first READY came at 99 to
* 127 us on the 100 us ramp and at 4.1 to 4.4 us on the 1 us ramp over the
* corners (CI run of commit fdc1247), so the first sleep leaves at least
* 0.9 us after its offset sample, and the measurement fails a READY that
* falls before its sample.
.param twake  = {1.32*tramp + 5u}
.param tlow   = 1u
.param tcycle = 7u

* The run ends 1.2 us after the 4 us that the wake sequence allows to READY,
* because the last figure is the offset 1 us after the last READY. A later
* READY leaves its sample outside the run, which voids the run.
.param tlast  = 5.2u

.csparam tstop       = {twake + 2*tcycle + tlow + tlast}
.csparam ready_level = {vddd/2}

.include ../cells/refbuf_top.spice
.include load.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* EN follows VDDD through the ramp and then sleeps three times.
ven_src en_src 0 pwl(0 0 {tramp} {vddd}
+                    {twake}                        {vddd}
+                    {twake + 1n}                   0
+                    {twake + tlow}                 0
+                    {twake + tlow + 1n}            {vddd}
+                    {twake + tcycle}               {vddd}
+                    {twake + tcycle + 1n}          0
+                    {twake + tcycle + tlow}        0
+                    {twake + tcycle + tlow + 1n}   {vddd}
+                    {twake + 2*tcycle}             {vddd}
+                    {twake + 2*tcycle + 1n}        0
+                    {twake + 2*tcycle + tlow}      0
+                    {twake + 2*tcycle + tlow + 1n} {vddd})
* A sine drives the clock buffer, which gives the edges. A pulse source would
* put four breakpoints in every cycle and take the run over its time budget.
* Gear integration, because the trapezoidal rule rang on the buffer's slow
* edge after a long step and clocked the logic twice at ss_cold.
vclk_src clk_src 0 sin({vddd/2} {vddd/2} 10meg 25n)
.option method=gear
* KLU in place of Sparse takes about a sixth off the 100 us run.
.option klu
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
* Forced reference
* ---------------------------------------------------------------------------
* A second bias and DAC, held at the final supply with ON high, give the
* currents of the working state. A separate copy is used because ngspice can
* run the logic in one analysis only, so no operating point can follow the
* transient. The nodesets steer its first operating point to the working
* state. Mismatch draws differ between the copies.
vdda_ref vdda_ref 0 {vdd}
von_ref  on_ref   0 {vddd}
voff_ref off_ref  0 0
vtrim_ref trim_ref 0 0.55

xbias_ref vdda_ref 0 on_ref off_ref pb_ref ok_ref refbuf_bias
xtrim_ref vdda_ref 0 pb_ref on_ref off_ref
+         off_ref off_ref off_ref off_ref off_ref on_ref
+         on_ref on_ref on_ref on_ref on_ref off_ref
+         off_ref on_ref trim_ref trim_ref refbuf_trim

.nodeset v(xbias_ref.rb_hi)=0.065 v(xtrim_ref.rctat_hi)=0.68

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
set wr_vecnames
set wr_singlescale
save vdda ready vout vin xdut.strobe xdut.xbias.rb_hi xdut.xbias.rb_lo xdut.xtrim.rctat_hi xdut.xtrim.rctat_lo xbias_ref.rb_hi xbias_ref.rb_lo xtrim_ref.rctat_hi xtrim_ref.rctat_lo
tran 20n $&tstop
wrdata startup.txt v(vdda) v(ready) v(vout) v(vin)

* Lowest bias and DAC reference at the first STROBE of each search and
* where READY rises, against the copy
let ib_ratio = (v(xdut.xbias.rb_hi) - v(xdut.xbias.rb_lo)) / (v(xbias_ref.rb_hi) - v(xbias_ref.rb_lo))
let iref_ratio = (v(xdut.xtrim.rctat_hi) - v(xdut.xtrim.rctat_lo)) / (v(xtrim_ref.rctat_hi) - v(xtrim_ref.rctat_lo))
let ib_low = 1e30
let ib_high = 0
let event = 1
while event le 4
  let first_strobe = 6 * event - 5
  meas tran tstrobe when v(xdut.strobe)=$&ready_level rise=$&first_strobe
  meas tran tready when v(ready)=$&ready_level rise=$&event
  foreach point $&tstrobe $&tready
    meas tran ib find ib_ratio at=$point
    meas tran iref find iref_ratio at=$point
    if ib lt ib_low
      let ib_low = ib
    end
    if iref lt ib_low
      let ib_low = iref
    end
    if ib gt ib_high
      let ib_high = ib
    end
    if iref gt ib_high
      let ib_high = iref
    end
  end
  let event = event + 1
end

* A copy left in its zero-current state would pass any circuit, so a running
* current well above its copy voids the run.
if ib_high gt 1.05
  echo "error: the forced reference is below the running circuit"
end
let ib_pct = 100 * ib_low
print ib_pct
.endc

.end
