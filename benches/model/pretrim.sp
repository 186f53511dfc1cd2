refbuf model, pre-trim offset of one mismatch sample
* ---------------------------------------------------------------------------
* pretrim.sp -- mismatch bench circuit at both input levels
* ---------------------------------------------------------------------------
* The first seed option read is the one that counts, so it stands ahead of
* the header, which carries one of its own.
.option seed=@SEED@
.include @HEADER@
.include @NETLIST@
.include logic_cells.spice
.param MC_MM_SWITCH=1

* The mismatch bench's circuit is pasted here unchanged, and no option is
* added, so each seed draws and solves the die of that bench's sample.
@CIRCUIT@

.control
shell rm -f pretrim.txt
save v(vin_src) v(vin) v(vout)

* both input levels in one sweep, each point a full operating point
dc vsrc 0.3 0.75 0.45
let offset = v(vout) - v(vin)
let point = 0
while point < length(offset)
  let level = v(vin_src)[point]
  let at_offset = offset[point]
  echo "$&level $&at_offset" >> pretrim.txt
  let point = point + 1
end
.endc
.end
