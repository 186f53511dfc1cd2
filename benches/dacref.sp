refbuf DAC reference after wakes, bias, trim DAC and amplifier
* ---------------------------------------------------------------------------
* dacref.sp -- DAC reference current at the first trial of a wake
* ---------------------------------------------------------------------------
.param vin=0.3 range=0

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* The first wake starts from the operating point in sleep, the second follows
* a sleep of 1 us and the third a sleep of 0.2 us, which leaves the reference
* nodes partly discharged. The first STROBE of a search comes 1.03 to 1.23 us
* after EN over the corners and its trial begins two clock cycles earlier, so
* the current is read 0.8 us after each rising edge of EN.
.param ton1   = 0.1u
.param tread  = 0.8u
.param thigh  = {tread + 0.1u}
.param tlow   = 1u
.param tshort = 0.2u
.param ton2   = {ton1 + thigh + tlow}
.param ton3   = {ton2 + thigh + tshort}

.csparam tread = {tread}
.csparam ton1  = {ton1}
.csparam ton2  = {ton2}
.csparam ton3  = {ton3}
.csparam tstop = {ton3 + tread + 20n}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* ---------------------------------------------------------------------------
* Power control
* ---------------------------------------------------------------------------
* EN reaches ON and ON_B through the kit cells of refbuf_top.
ven_src en_src 0 pwl(0 0 {ton1} 0 {ton1 + 1n} {vddd}
+                    {ton1 + thigh} {vddd} {ton1 + thigh + 1n} 0
+                    {ton2} 0 {ton2 + 1n} {vddd}
+                    {ton2 + thigh} {vddd} {ton2 + thigh + 1n} 0
+                    {ton3} 0 {ton3 + 1n} {vddd})
xen_buf en_src 0 0 vddd vddd en   sky130_fd_sc_hd__buf_2
xon_buf en     0 0 vddd vddd on   sky130_fd_sc_hd__buf_2
xon_inv on     0 0 vddd vddd on_b sky130_fd_sc_hd__inv_1
vrng  rng_in 0 {range*vddd}
xbrng rng_in 0 0 vddd vddd rng   sky130_fd_sc_hd__buf_2
xirng rng    0 0 vddd vddd rng_b sky130_fd_sc_hd__inv_1
cw_on   on   0 20f
cw_on_b on_b 0 20f

* ---------------------------------------------------------------------------
* Bias, trim DAC and amplifier
* ---------------------------------------------------------------------------
* middle code, as the sequencer sets it at every wake
vcode_hi code_in_hi 0 {vddd}
vcode_lo code_in_lo 0 0
xbhi code_in_hi 0 0 vddd vddd code_hi sky130_fd_sc_hd__buf_2
xblo code_in_lo 0 0 vddd vddd code_lo sky130_fd_sc_hd__buf_2

xbias vdda 0 on on_b pb ok refbuf_bias
xtrim vdda 0 pb on on_b
+     code_lo code_lo code_lo code_lo code_lo code_hi
+     code_hi code_hi code_hi code_hi code_hi code_lo
+     code_lo code_hi trima trimb refbuf_trim

* The amplifier loads the DAC outputs as in the first trial of a search,
* with CAL and RST high and both inputs on VIN.
vtap   tap   0 {vin}
rtap   tap   vin 10k
vcal   cal_in 0 {vddd}
xbcal  cal_in 0 0 vddd vddd cal   sky130_fd_sc_hd__buf_2
xical  cal_in 0 0 vddd vddd cal_b sky130_fd_sc_hd__inv_1
xota vdda 0 vin vin vo vout pb cal cal_b cal cal_b on on_b trima trimb rng rng_b refbuf_ota

cvo      vo    0 5f
cvout    vout  0 0.2p
cw_pb    pb    0 10f
cw_trima trima 0 3f
cw_trimb trimb 0 3f

* ---------------------------------------------------------------------------
* Forced reference
* ---------------------------------------------------------------------------
* A second bias and DAC with ON held high give the working current, as in
* the startup bench. The node sets steer the copy to its working state.
vdda_ref  vdda_ref 0 {vdd}
von_ref   on_ref   0 {vddd}
voff_ref  off_ref  0 0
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
save xtrim.rctat_hi xtrim.rctat_lo xtrim_ref.rctat_hi xtrim_ref.rctat_lo
tran 10n $&tstop

* Reference current against the copy, tread after each wake
let iref_ratio = (v(xtrim.rctat_hi) - v(xtrim.rctat_lo)) / (v(xtrim_ref.rctat_hi) - v(xtrim_ref.rctat_lo))
let tread1 = ton1 + tread
let tread2 = ton2 + tread
let tread3 = ton3 + tread
meas tran iref1 find iref_ratio at=$&tread1
meas tran iref2 find iref_ratio at=$&tread2
meas tran iref3 find iref_ratio at=$&tread3
meas tran vref find v(xtrim_ref.rctat_hi) at=$&tread1

let iref_low = iref1
let iref_high = iref1
foreach value $&iref2 $&iref3
  if $value lt iref_low
    let iref_low = $value
  end
  if $value gt iref_high
    let iref_high = $value
  end
end

* A copy in its zero-current state would pass any circuit, so a copy without
* its VGS, or a running current well above the copy's, voids the run.
if vref lt 0.3
  echo "error: the forced reference is in its zero-current state"
end
if iref_high gt 1.05
  echo "error: the forced reference is below the running circuit"
end
let iref_pct = 100 * iref_low
print iref_pct
.endc

.end
