* ---------------------------------------------------------------------------
* refbuf_ctrl_cosim.spice -- sequencer logic run in Icarus
* ---------------------------------------------------------------------------
.subckt refbuf_ctrl_cosim CLK EN OK CMP RANGE CAL RST STROBE D0 D1 D2 D3 D4 D5 HALF READY
+                          RNG

* Thresholds and levels
* The input bridges switch at one threshold, so they never pass an unknown
* state into the logic, where a change from x to 1 counts as a clock edge.
* Every input comes from a kit buffer, so its edges are fast and monotonic.
.model refbuf_ctrl_in  adc_bridge (in_low={0.5*vddd} in_high={0.5*vddd}
+                                  rise_delay=1e-10 fall_delay=1e-10)
.model refbuf_ctrl_out dac_bridge (out_low=0 out_high={vddd} out_undef={0.5*vddd}
+                                  t_rise=1e-9 t_fall=1e-9)

* Compiled logic
* Icarus takes a vector port most significant bit first, so D5 leads.
.model refbuf_ctrl_vvp d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/refbuf_ctrl.vvp"] delay=1e-9)

ain  [CLK EN OK CMP RANGE] [clk_d en_d ok_d cmp_d range_d] refbuf_ctrl_in

alogic [clk_d en_d ok_d cmp_d range_d]
+      [cal_d rst_d strobe_d d5_d d4_d d3_d d2_d d1_d d0_d half_d ready_d rng_d]
+      refbuf_ctrl_vvp

aout [cal_d rst_d strobe_d d5_d d4_d d3_d d2_d d1_d d0_d half_d ready_d rng_d]
+    [CAL RST STROBE D5 D4 D3 D2 D1 D0 HALF READY RNG] refbuf_ctrl_out

.ends refbuf_ctrl_cosim
