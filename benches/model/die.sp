refbuf model, DAC weights and calibration trials of one mismatch sample
* ---------------------------------------------------------------------------
* die.sp -- DAC operating points and trials of one die
* ---------------------------------------------------------------------------
* The first seed option read is the one that counts, so it stands ahead of
* the header, which carries one of its own.
.option seed=@SEED@
.include @HEADER@
.include @NETLIST@
.include logic_cells.spice
.include benches/load.spice
.param MC_MM_SWITCH=1

.param cload=6e-12 track=1 vin=0.3 range=0
.param calmode=0 halfmode=0 pre_code=63 test_code=32 xoff=0
.param tp=220n
.include benches/model/die_circuit.spice

.option reltol=1e-4 trtol=1

.control
shell rm -f dac.txt trial.txt
save v(vo) v(vin) v(xlatch.ref) v(vout) i(vdda) v(code) v(hf_in) v(vddd)

foreach level 0.3 0.75
  alterparam vin = $level

* DAC: the codes of the model and code 32 with HALF, in one sweep
  alterparam calmode = 0
  alterparam xoff = 0
  alterparam test_code = 0
  alterparam halfmode = 0
  reset
  dc vindex 0 13 1
  let offset = v(vout) - v(vin)
  let supply = -i(vdda)
  let point = 0
  while point < length(offset)
    let at_code = v(code)[point]
    let at_half = v(hf_in)[point] / v(vddd)[point]
    let at_offset = offset[point]
    let at_supply = supply[point]
    echo "$level $&at_code $&at_half $&at_offset $&at_supply" >> dac.txt
    if at_half > 0.5
      set with_half = "$&at_offset"
    end
    let point = point + 1
  end
  destroy all

* Trials at code 32 with HALF, the residual set by xoff: two from the low
* rail (code 63 first) for the trial gain, one from the high rail. Only the
* swing of VO against the latch's reference just ahead of the second STROBE
* is read, and the latch's own offset comes from latch.sp, so the default
* tolerances serve here and each run stops before that latch decides.
  option reltol=1e-3
  alterparam test_code = 32
  alterparam halfmode = 1
  alterparam calmode = 1
  foreach trial 1 2 3
    set pre = 63
    set target = 1e-4
    if $trial = 2
      set target = -1e-4
    end
    if $trial = 3
      set pre = 0
    end
    let shift = $target - $with_half
    set shift = "$&shift"
    alterparam xoff = $shift
    alterparam pre_code = $pre
    reset
    tran 0.5n 420n 0 2n
    meas tran vo_strobe find v(vo) at=419n
    meas tran ref_strobe find v(xlatch.ref) at=419n
    let swing = vo_strobe - ref_strobe
    echo "$level $pre $target $&swing" >> trial.txt
    destroy all
  end
  option reltol=1e-4
end
.endc
.end
