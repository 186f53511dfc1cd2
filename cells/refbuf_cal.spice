* ---------------------------------------------------------------------------
* refbuf_cal.spice -- feedback and calibration switches at INN
* ---------------------------------------------------------------------------
.subckt refbuf_cal VDDA VSSA VIN VOUT INN CAL CAL_B

* sw_fb, closed while CAL is low; 1.5 kOhm at VIN 0.75 V and ss_cold puts its
* pole with the pair's gates above 300 MHz
xfbn  VOUT   CAL_B  INN    VSSA sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xfbp  VOUT   CAL    INN    VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58

* sw_cal, closed while CAL is high, the size of sw_fb
xcan  VIN    CAL    INN    VSSA sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xcap  VIN    CAL_B  INN    VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58

* wire estimate
cwin  INN    VSSA 5f
.ends refbuf_cal
