refbuf model, output noise and input network in unity gain
* ---------------------------------------------------------------------------
* noise.sp -- output noise in unity gain and the source pole
* ---------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include logic_cells.spice

* The output noise in unity gain is the input-referred noise within the
* loop's band. Above it the input-referred spectrum of a closed loop rises as
* the gain falls, which the open-loop trial of the search never sees.
.param cload=@CLOAD@ track=1 vin=0.75 range=@RANGE@
.include benches/unity_noise.spice

* KLU gives wrong noise results, so the sparse solver is used
.options sparse

.control
set wr_vecnames
set wr_singlescale
ac dec 40 100 1G
wrdata input.txt v(vin) v(vout)
noise v(vout) vsrc dec 40 1k 1G
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
