refbuf model, DAC superposition against the full code sweep
* ---------------------------------------------------------------------------
* sweep.sp -- DAC model sweep and all 64 codes of one die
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
shell rm -f dac.txt sweep.txt
save v(vout) v(vin) i(vdda) v(code) v(hf_in) v(vddd)
alterparam calmode = 0
alterparam xoff = 0
foreach level 0.3 0.75
  alterparam vin = $level

* operating points of the model, as die.sp sweeps them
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
    let point = point + 1
  end
  destroy all

* every code, as the trim bench sweeps it
  alterparam halfmode = 0
  set code = 0
  repeat 64
    alterparam test_code = $code
    reset
    op
    let offset = v(vout) - v(vin)
    echo "$level $code $&offset" >> sweep.txt
    destroy all
    let next = $code + 1
    set code = "$&next"
  end
end
.endc
.end
