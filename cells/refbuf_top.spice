* ---------------------------------------------------------------------------
* refbuf_top.spice -- reference buffer with its sequencer
* ---------------------------------------------------------------------------
.include refbuf_ctrl_cosim.spice

.subckt refbuf_top VDDA VSSA VDDD VSSD EN CLK RANGE VIN VOUT
+                  TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 READY

* ---------------------------------------------------------------------------
* Power control
* ---------------------------------------------------------------------------
xon_buf  EN VSSD VSSD VDDD VDDD on   sky130_fd_sc_hd__buf_2
xon_inv  on VSSD VSSD VDDD VDDD on_b sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Analog blocks
* ---------------------------------------------------------------------------
xbias  VDDA VSSA on on_b pb ok refbuf_bias

xota   VDDA VSSA VIN inn vo VOUT pb cal cal_b rst rst_b on on_b trima trimb
+      rng rng_b refbuf_ota

xcal   VDDA VSSA VIN VOUT inn fb fb_b cs cs_b refbuf_cal

xtrim  VDDA VSSA pb on on_b TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+      d0_b d1_b d2_b d3_b d4_b d5_b half half_b trima trimb refbuf_trim

xlatch VDDA VSSA vo vo strobe cmp rst rst_b refbuf_latch

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
* A kit buffer on VDDD takes OK and CMP, which swing to VDDA, into the logic
* domain.
xok_buf  ok  VSSD VSSD VDDD VDDD ok_l  sky130_fd_sc_hd__buf_2
xcmp_buf cmp VSSD VSSD VDDD VDDD cmp_l sky130_fd_sc_hd__buf_2

xctrl  CLK EN ok_l cmp_l RANGE cal_l rst_l strobe_l d0_l d1_l d2_l d3_l d4_l d5_l
+      half_l ready_l rng_l refbuf_ctrl_cosim

* ---------------------------------------------------------------------------
* Control drivers
* ---------------------------------------------------------------------------
* Each pair is two kit inverters in series, so the complement leads the true
* line by one inverter delay.
xcal_inv    cal_l    VSSD VSSD VDDD VDDD cal_b  sky130_fd_sc_hd__inv_1
xcal_drv    cal_b    VSSD VSSD VDDD VDDD cal    sky130_fd_sc_hd__inv_1
* RST waits for the CAL line, so the output stage is reset only once sw_out
* has opened and v2 no longer moves VOUT
xrst_inv    rst_l    cal      VSSD VSSD VDDD VDDD rst_b  sky130_fd_sc_hd__nand2_1
xrst_drv    rst_b    VSSD VSSD VDDD VDDD rst    sky130_fd_sc_hd__inv_1
* sw_fb and sw_cal have their own drivers, off the loaded CAL lines, through
* a break-before-make pair of NOR gates. Each NOR waits for the other's true
* line, which switches one inverter after its complement, so one switch is
* fully open before the other closes. Joined through both, the closed loop
* would drive the tap at entry, and v2 would pull it with VOUT at exit.
* Delay cells in the loop would widen the gap but made each wake run about
* a quarter slower.
xcal_linv   cal_l    VSSD VSSD VDDD VDDD cal_lb sky130_fd_sc_hd__inv_1
xcs_nor     cal_lb   fb       VSSD VSSD VDDD VDDD cs_n   sky130_fd_sc_hd__nor2_1
xfb_nor     cal_l    cs       VSSD VSSD VDDD VDDD fb_n   sky130_fd_sc_hd__nor2_1
xcs_inv     cs_n     VSSD VSSD VDDD VDDD cs_b   sky130_fd_sc_hd__inv_1
xcs_drv     cs_b     VSSD VSSD VDDD VDDD cs     sky130_fd_sc_hd__inv_1
xfb_inv     fb_n     VSSD VSSD VDDD VDDD fb_b   sky130_fd_sc_hd__inv_1
xfb_drv     fb_b     VSSD VSSD VDDD VDDD fb     sky130_fd_sc_hd__inv_1
* The range lines follow ON, so the extra output-stage gates stay on their
* off rails in sleep whatever RNG holds
xrng_nand   rng_l    on       VSSD VSSD VDDD VDDD rng_b  sky130_fd_sc_hd__nand2_1
xrng_drv    rng_b    VSSD VSSD VDDD VDDD rng    sky130_fd_sc_hd__inv_1
xhalf_inv   half_l   VSSD VSSD VDDD VDDD half_b sky130_fd_sc_hd__inv_1
xhalf_drv   half_b   VSSD VSSD VDDD VDDD half   sky130_fd_sc_hd__inv_1
xstrobe_buf strobe_l VSSD VSSD VDDD VDDD strobe sky130_fd_sc_hd__buf_2

* The true code lines are also the TRIM0..TRIM5 pins.
xd0_inv  d0_l VSSD VSSD VDDD VDDD d0_b  sky130_fd_sc_hd__inv_1
xd0_drv  d0_b VSSD VSSD VDDD VDDD TRIM0 sky130_fd_sc_hd__inv_1
xd1_inv  d1_l VSSD VSSD VDDD VDDD d1_b  sky130_fd_sc_hd__inv_1
xd1_drv  d1_b VSSD VSSD VDDD VDDD TRIM1 sky130_fd_sc_hd__inv_1
xd2_inv  d2_l VSSD VSSD VDDD VDDD d2_b  sky130_fd_sc_hd__inv_1
xd2_drv  d2_b VSSD VSSD VDDD VDDD TRIM2 sky130_fd_sc_hd__inv_1
xd3_inv  d3_l VSSD VSSD VDDD VDDD d3_b  sky130_fd_sc_hd__inv_1
xd3_drv  d3_b VSSD VSSD VDDD VDDD TRIM3 sky130_fd_sc_hd__inv_1
xd4_inv  d4_l VSSD VSSD VDDD VDDD d4_b  sky130_fd_sc_hd__inv_1
xd4_drv  d4_b VSSD VSSD VDDD VDDD TRIM4 sky130_fd_sc_hd__inv_1
xd5_inv  d5_l VSSD VSSD VDDD VDDD d5_b  sky130_fd_sc_hd__inv_1
xd5_drv  d5_b VSSD VSSD VDDD VDDD TRIM5 sky130_fd_sc_hd__inv_1

xready_buf ready_l VSSD VSSD VDDD VDDD READY sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
* Control lines from the logic to the analog blocks, about 150 um each
cw_on      on     VSSD 20f
cw_on_b    on_b   VSSD 20f
cw_cal     cal    VSSD 15f
cw_cal_b   cal_b  VSSD 15f
cw_rst     rst    VSSD 15f
cw_rst_b   rst_b  VSSD 15f
cw_fb      fb     VSSD 15f
cw_fb_b    fb_b   VSSD 15f
cw_cs      cs     VSSD 15f
cw_cs_b    cs_b   VSSD 15f
cw_half    half   VSSD 15f
cw_rng     rng    VSSD 15f
cw_rng_b   rng_b  VSSD 15f
cw_half_b  half_b VSSD 15f
cw_strobe  strobe VSSD 15f
cw_d0      TRIM0  VSSD 15f
cw_d0_b    d0_b   VSSD 15f
cw_d1      TRIM1  VSSD 15f
cw_d1_b    d1_b   VSSD 15f
cw_d2      TRIM2  VSSD 15f
cw_d2_b    d2_b   VSSD 15f
cw_d3      TRIM3  VSSD 15f
cw_d3_b    d3_b   VSSD 15f
cw_d4      TRIM4  VSSD 15f
cw_d4_b    d4_b   VSSD 15f
cw_d5      TRIM5  VSSD 15f
cw_d5_b    d5_b   VSSD 15f
cw_ok      ok     VSSA 10f
cw_cmp     cmp    VSSA 10f

* Analog nets between blocks
cw_vin     VIN    VSSA 10f
cw_inn     inn    VSSA 5f
cw_vo      vo     VSSA 5f
cw_pb      pb     VSSA 10f
cw_trima   trima  VSSA 3f
cw_trimb   trimb  VSSA 3f

.ends refbuf_top
