refbuf calibration path, decision against the residual offset
* ---------------------------------------------------------------------------
* calpath.sp -- latch trip point after a trial from either rail
* ---------------------------------------------------------------------------
* The residual is made by the trim code and by the bench offset vxoff in
* series with INP. It is measured in closed loop (CAL low) at the same code,
* HALF and offset, so it is the offset that the search would see.
.param cload=6e-12 track=1 vin=0.3 range=0
.param calmode=1 pre_code=63 test_code=32 xoff=0
.param tp=220n
* the sequencer holds each reset a second cycle in range 1
.param tr={range*100n}
vrange_value range_value 0 {range}

* Two trials on the 10 MHz clock, tp apart: code and RST for a cycle, a
* cycle of amplification, STROBE for the third. The first trial leaves VO at
* a rail. Its reset is cut to 20 ns, because the operating point already
* holds that state. The closed-loop operating point (calmode 0) takes the
* test code.
.param c0={calmode*pre_code + (1-calmode)*test_code}
.param a0={floor(c0/1)-2*floor(c0/2)}   a1={floor(c0/2)-2*floor(c0/4)}
.param a2={floor(c0/4)-2*floor(c0/8)}   a3={floor(c0/8)-2*floor(c0/16)}
.param a4={floor(c0/16)-2*floor(c0/32)} a5={floor(c0/32)-2*floor(c0/64)}
.param b0={floor(test_code/1)-2*floor(test_code/2)}   b1={floor(test_code/2)-2*floor(test_code/4)}
.param b2={floor(test_code/4)-2*floor(test_code/8)}   b3={floor(test_code/8)-2*floor(test_code/16)}
.param b4={floor(test_code/16)-2*floor(test_code/32)} b5={floor(test_code/32)-2*floor(test_code/64)}

* ---------------------------------------------------------------------------
* Supplies and controls
* ---------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

ven  en_in  0 {vddd}
vcal cal_in 0 {calmode*vddd}
vhf  hf_in  0 {vddd}
vrst rst_in 0 pwl(0 {calmode*vddd} 20n {calmode*vddd} 21n 0 {tp} 0 {tp+1n} {calmode*vddd}
+                 {tp+100n+tr} {calmode*vddd} {tp+101n+tr} 0)
vstb stb_in 0 pwl(0 0 120n 0 121n {calmode*vddd} {tp} {calmode*vddd} {tp+1n} 0
+                 {tp+200n+tr} 0 {tp+201n+tr} {calmode*vddd})
xbon  en_in  0 0 vddd vddd on     sky130_fd_sc_hd__buf_2
xion  on     0 0 vddd vddd on_b   sky130_fd_sc_hd__inv_1
vrng  rng_in 0 {range*vddd}
xbrng rng_in 0 0 vddd vddd rng   sky130_fd_sc_hd__buf_2
xirng rng    0 0 vddd vddd rng_b sky130_fd_sc_hd__inv_1
xbcal cal_in 0 0 vddd vddd cal    sky130_fd_sc_hd__buf_2
xical cal    0 0 vddd vddd cal_b  sky130_fd_sc_hd__inv_1
xbrst rst_in 0 0 vddd vddd rst    sky130_fd_sc_hd__buf_2
xirst rst    0 0 vddd vddd rst_b  sky130_fd_sc_hd__inv_1
xbhf  hf_in  0 0 vddd vddd half   sky130_fd_sc_hd__buf_2
xihf  hf_in  0 0 vddd vddd half_b sky130_fd_sc_hd__inv_1
xbstb stb_in 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2

* code bits, first trial then test trial
vd0 d0_in 0 pwl(0 {a0*vddd} {tp} {a0*vddd} {tp+1n} {b0*vddd})
vd1 d1_in 0 pwl(0 {a1*vddd} {tp} {a1*vddd} {tp+1n} {b1*vddd})
vd2 d2_in 0 pwl(0 {a2*vddd} {tp} {a2*vddd} {tp+1n} {b2*vddd})
vd3 d3_in 0 pwl(0 {a3*vddd} {tp} {a3*vddd} {tp+1n} {b3*vddd})
vd4 d4_in 0 pwl(0 {a4*vddd} {tp} {a4*vddd} {tp+1n} {b4*vddd})
vd5 d5_in 0 pwl(0 {a5*vddd} {tp} {a5*vddd} {tp+1n} {b5*vddd})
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

* ---------------------------------------------------------------------------
* Input and load
* ---------------------------------------------------------------------------
vsrc  vin_src 0 {vin}
rsrc  vin_src vin 10k
vxoff inp vin {xoff}

.include benches/load.spice
vtrk  track_g  0 {track*vdd}
vtrkb track_gb 0 {(1-track)*vdd}
xload vout vdda 0 track_g track_gb refbuf_load

* ---------------------------------------------------------------------------
* Buffer, latch on VO as in the calibration configuration
* ---------------------------------------------------------------------------
xbias  vdda 0 on on_b pb ok refbuf_bias
xota   vdda 0 inp inn vo vout pb cal cal_b rst rst_b on on_b trima trimb rng rng_b refbuf_ota
xcal   vdda 0 vin vout inn cal_b cal cal cal_b refbuf_cal
xtrim  vdda 0 pb on on_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b
+      half half_b trima trimb refbuf_trim
xlatch vdda 0 vo vo strobe cmp rst rst_b refbuf_latch
xcmpb  cmp 0 0 vddd vddd cmp_l sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Trials
* ---------------------------------------------------------------------------
* Near the trip point VO is only millivolts from VIN, below the default
* reltol at 0.75 V. With reltol 1e-4, trtol 1 and a 1 ns step limit, the
* trip point is within 3 uV of that found with a fixed step of 0.1 ns or
* less. Fixed steps of 0.2 to 0.7 ns at the default tolerances moved it by
* up to 40 uV.
.option reltol=1e-4 trtol=1

* STROBE of the test trial rises at 421 ns (521 ns in range 1) and the latch
* has resolved about 4 ns later, so each run stops at 440 ns (540 ns) and
* reads CMP 1 ns before. The SR latch holds the first trial's decision until
* the StrongARM resolves, so both StrongARM outputs are read with CMP and the
* measurement checks them.

* KLU takes about a third off the run against Sparse, with the same figures
.option klu

.control
shell rm -f calpath.txt

* run length of the range
op
let stop_time = 440e-9 + 100e-9 * v(range_value)
let read_time = stop_time - 1e-9
set stop_time = "$&stop_time"
set read_time = "$&read_time"
destroy all
save v(vo) v(vin) v(vout) v(cmp) v(vdda) v(xlatch.oa) v(xlatch.ob)

* highest code that still leaves a positive residual, HALF high
alterparam calmode = 0
alterparam xoff = 0
set top = 0
set bit = 32
repeat 6
  let trial = $top + $bit
  set trial = "$&trial"
  alterparam test_code = $trial
  reset
  op
  let res = v(vout) - v(vin)
  if res > 0
    set top = $trial
    set top_res = "$&res"
  end
  let half_bit = $bit / 2
  set bit = "$&half_bit"
  destroy all
end
if $top = 0
  alterparam test_code = 0
  reset
  op
  let res = v(vout) - v(vin)
  set top_res = "$&res"
  destroy all
end

* large residuals from the opposite rail, about 16 and 4 steps either way
foreach shift -15 -3 4 16
  let code = $top + $shift
  if code < 0
    let code = 0
  end
  if code > 63
    let code = 63
  end
  set code = "$&code"
  alterparam calmode = 0
  alterparam test_code = $code
  alterparam xoff = 0
  reset
  op
  let res = v(vout) - v(vin)
  set res = "$&res"
  set pre = 0
  if res > 0
    set pre = 63
  end
  destroy all
  alterparam pre_code = $pre
  alterparam calmode = 1
  reset
  tran 0.2n $stop_time 0 1n
  meas tran vo_start find v(vo) at=219n
  meas tran cmp_end find v(cmp) at=$read_time
  meas tran vdda_end find v(vdda) at=$read_time
  meas tran oa_end find v(xlatch.oa) at=$read_time
  meas tran ob_end find v(xlatch.ob) at=$read_time
  set rail = -1
  if vo_start > vdda_end/2
    set rail = 1
  end
  echo "$res $rail $&cmp_end $&vdda_end $&oa_end $&ob_end" >> calpath.txt
  destroy all
end

* Search grid
* Targets are 3.125 uV apart over +-0.4 mV (index 0 to 256). The residual is
* linear in the bench offset to well below 1 nV over the grid, so it is
* measured in closed loop at both ends and interpolated between them.
foreach end 0 256
  let target = -4e-4 + $end * 8e-4 / 256
  let offset = target - ($top_res)
  set xoff = "$&offset"
  alterparam calmode = 0
  alterparam test_code = $top
  alterparam xoff = $xoff
  reset
  op
  let res = v(vout) - v(vin)
  set res_$end = "$&res"
  destroy all
end

* Trip point from each rail, to one grid step. Code 63 leaves VO at the low
* rail, code 0 at the high rail. The low-rail search starts over +-0.2 mV and
* the high-rail search over 16 steps either side of the low-rail trip point.
* An end of a start bracket is only assumed, so the search tries it when the
* trip point lands next to it and carries on beyond it if needed. The ends of
* the grid are never tried, and a trip point beyond them fails the row.
set last = 128
foreach pre 63 0
  let low = 64
  let high = 192
  if $pre = 0
    let low = $last - 16
    let high = $last + 16
  end
  if low < 0
    let low = 0
  end
  if high > 256
    let high = 256
  end
  set low_known = 0
  set high_known = 0
  if low = 0
    set low_known = 1
  end
  if high = 256
    set high_known = 1
  end
  set low = "$&low"
  set high = "$&high"
  while ($high - $low gt 1) or ($low_known eq 0) or ($high_known eq 0)
    let index = floor(($low + $high) / 2)
    if $high - $low = 1
      let index = $high
      if $low_known = 0
        let index = $low
      end
    end
    set index = "$&index"
    let target = -4e-4 + $index * 8e-4 / 256
    let offset = target - ($top_res)
    let res = ($res_0) + $index * (($res_256) - ($res_0)) / 256
    set xoff = "$&offset"
    set res = "$&res"
    alterparam pre_code = $pre
    alterparam calmode = 1
    alterparam test_code = $top
    alterparam xoff = $xoff
    reset
    tran 0.2n $stop_time 0 1n
    meas tran vo_start find v(vo) at=219n
    meas tran cmp_end find v(cmp) at=$read_time
    meas tran vdda_end find v(vdda) at=$read_time
    meas tran oa_end find v(xlatch.oa) at=$read_time
    meas tran ob_end find v(xlatch.ob) at=$read_time
    set rail = -1
    if vo_start > vdda_end/2
      set rail = 1
    end
    echo "$res $rail $&cmp_end $&vdda_end $&oa_end $&ob_end" >> calpath.txt

    * a decision at an assumed end moves the bracket past it
    if cmp_end > vdda_end/2
      if $index = $low
        set low = 0
        set low_known = 1
      end
      set high = $index
      set high_known = 1
    else
      if $index = $high
        set high = 256
        set high_known = 1
      end
      set low = $index
      set low_known = 1
    end
    destroy all
  end
  set last = $low
end
.endc
.end
