* ---------------------------------------------------------------------------
* refbuf_cal.spice -- feedback and calibration switches at INN
* ---------------------------------------------------------------------------
.subckt refbuf_cal VDDA VSSA VIN VOUT INN FB FB_B CS CS_B

* sw_fb, closed while FB is high; 1.5 kOhm at VIN 0.75 V and ss_cold puts its
* pole with the pair's gates above 300 MHz
xfbn  VOUT   FB     INN    VSSA sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xfbp  VOUT   FB_B   INN    VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58

* sw_cal, closed while CS is high, the size of sw_fb. FB and CS never
* overlap, so VOUT and the tap are never joined through the two switches.
xcan  VIN    CS     INN    VSSA sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xcap  VIN    CS_B   INN    VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58

* Half-size dummies on the INN side of sw_fb, driven the other way, so the
* pair's gate keeps its level while it floats between the two switches at
* entry. Its error would go into the tap as sw_cal closes.
xfdn  INN    FB_B   INN    VSSA sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xfdp  INN    FB     INN    VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58

* Quarter-size dummies on the tap side of sw_cal, driven the other way. When
* sw_cal opens they take up part of the channel charge that would go into
* the tap, and give it back when sw_cal closes. At half size they
* overcompensated, because the tap also moves the other way about 1 ns later
* as v2 meets VOUT; at this size the two events are -16 and +13 mV at
* ff_hot (schematic amplifier).
xcdn  VIN    CS_B   VIN    VSSA sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xcdp  VIN    CS     VIN    VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58

* wire estimate
cwin  INN    VSSA 5f
.ends refbuf_cal
