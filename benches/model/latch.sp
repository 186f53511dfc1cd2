refbuf model, offsets of sampled StrongARM latches
* ---------------------------------------------------------------------------
* latch.sp -- latch offsets from a slow ramp, one draw per instance
* ---------------------------------------------------------------------------
.option seed=@SEED@
.include @HEADER@
.include @NETLIST@
.include logic_cells.spice
.param MC_MM_SWITCH=1

.param vin=0.3 span=30m
.option reltol=1e-4 trtol=1

* ---------------------------------------------------------------------------
* Supplies and stimulus
* ---------------------------------------------------------------------------
* INP ramps across INN by 2*span over 20 strobes of the 10 MHz clock, 3 mV
* a decision. Each instance is a separate mismatch draw. RST holds each
* latch's reference capacitor on INN, and INP carries a capacitor of the
* size of Cs, so the two inputs take the kick of a decision alike, as VO
* and the reference do in calibration.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

vstb stb_in 0 pulse(0 {vddd} 50n 1n 1n 48n 100n)
xbstb stb_in 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2

vinn inn_src 0 {vin}
vinp inp_src 0 pwl(0 {vin-span} 50n {vin-span} 2.05u {vin+span} 2.2u {vin+span})

* ---------------------------------------------------------------------------
* Latches behind the source impedance
* ---------------------------------------------------------------------------
@LATCHES@

* KLU takes about a third off the run against Sparse, with the same figures
.option klu

.control
shell rm -f latch_low.txt latch_high.txt
set wr_vecnames
set wr_singlescale
alterparam vin = 0.3
reset
tran 0.5n 2.2u 0 1n
wrdata latch_low.txt @VECTORS@
destroy all
alterparam vin = 0.75
reset
tran 0.5n 2.2u 0 1n
wrdata latch_high.txt @VECTORS@
.endc
.end
