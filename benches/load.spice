* ---------------------------------------------------------------------------
* load.spice -- sampling switch, SAR capacitance and wire at VOUT
* ---------------------------------------------------------------------------
* The gates are held by the bench at track*vdd, so track = 1 closes the switch.
* The LVT PMOS has no model below L = 0.35 um, so it is drawn at 0.35 um.
* Range 1 has a switch of twice the width. Both defaults follow the deck's
* range and cload, and a bench with two loads gives one of them the wire.
.subckt refbuf_load vout vdd vss track track_b scale={1+range} csar={cload} cwire=0.2e-12
xmn vout track   cap vss sky130_fd_pr__nfet_01v8     w={4*scale} l=0.15
+   ad={1.16*scale} as={1.16*scale} pd={8*scale+0.58} ps={8*scale+0.58}
xmp vout track_b cap vdd sky130_fd_pr__pfet_01v8_lvt w={8*scale} l=0.35
+   ad={2.32*scale} as={2.32*scale} pd={16*scale+0.58} ps={16*scale+0.58}
cl   cap  vss {csar}
cw   vout vss {cwire}
.ends refbuf_load
