refbuf model, pre-trim offset of one mismatch sample
* ---------------------------------------------------------------------------
* offset.sp -- closed-loop offset at code 32 of one die
* ---------------------------------------------------------------------------
* The first seed option read is the one that counts, so it stands ahead of
* the header, which carries one of its own.
.option seed=@SEED@
.include @HEADER@
.include @NETLIST@
.include logic_cells.spice
.include benches/load.spice
.param MC_MM_SWITCH=1

.param cload=6e-12 track=1 vin=0.3
.param calmode=0 halfmode=0 pre_code=63 test_code=32 xoff=0
.param tp=220n
.include benches/model/die_circuit.spice

.option reltol=1e-4

.control
shell rm -f offset.txt
save v(vin_src) v(vin) v(vout)

* both input levels in one sweep, the second starting from the first
dc vsrc 0.3 0.75 0.45
let offset = v(vout) - v(vin)
let point = 0
while point < length(offset)
  let level = v(vin_src)[point]
  let at_offset = offset[point]
  echo "$&level $&at_offset" >> offset.txt
  let point = point + 1
end
.endc
.end
