* ---------------------------------------------------------------------------
* load.spice -- sampling switch, SAR capacitance and wire at VOUT
* ---------------------------------------------------------------------------
* The gates are held by the bench at track*vdd, so track = 1 closes the switch.
* The LVT PMOS has no model below L = 0.35 um, so it is drawn at 0.35 um.
.subckt refbuf_load vout vdd vss track track_b
xmn vout track  cap vss sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp vout track_b cap vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
cl   cap  vss {cload}
cw   vout vss 0.2p
.ends refbuf_load
