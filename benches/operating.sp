refbuf operating point of the amplifier and its compensation
* ---------------------------------------------------------------------------
* operating.sp -- device figures behind the loop, from the schematic
* ---------------------------------------------------------------------------
.param cload=6e-12 track=1 vin=0.3 range=0
.param tian_v=1 tian_i=0
.include benches/unity_loop.spice

* cload as a node voltage, for the pole arithmetic below
vcload cload_value 0 {cload}
vrange range_value 0 {range}

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------
* Device probes need the schematic's instance names, so this deck belongs to
* a configuration in which no cell is drawn.
.control
op

* input pair and bias core
let gm1 = @m.xota.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xota.xm1b.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xota.xm1c.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xota.xm1d.msky130_fd_pr__pfet_01v8_lvt[gm]
let ib = @m.xbias.xn1.msky130_fd_pr__nfet_01v8_lvt[id]
let irb = @m.xbias.xn2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xbias.xn2b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xbias.xn2c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xbias.xn2d.msky130_fd_pr__nfet_01v8_lvt[id]
let rb = (v(xbias.rb_hi) - v(xbias.rb_lo)) / irb

* output stage and nulling resistor
let gm5 = @m.xota.xm5a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5b.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5c.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5d.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm5 = gm5 + @m.xota.xm5e.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5f.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5g.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5h.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm5 = gm5 + @m.xota.xm5i.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5j.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5k.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5l.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm5 = gm5 + @m.xota.xm5m.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5n.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5o.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5p.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm5 = gm5 + @m.xota.xm5xa.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5xb.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5xc.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5xd.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm5 = gm5 + @m.xota.xm5xe.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5xf.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5xg.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5xh.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm5 = gm5 + @m.xota.xm5xi.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5xj.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5xk.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5xl.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm5 = gm5 + @m.xota.xm5xm.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5xn.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5xo.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xota.xm5xp.msky130_fd_pr__nfet_01v8_lvt[gm]
let rc = @r.xota.xrc.rhead[resistance] + @r.xota.xrc.rbody[resistance]
let cc = @c.xota.xcc.c1[capacitance]

* v1 carries the M5 gates; Cgd of M5 is left out because it sits beside Cc
* The extra units' gates reach v1 only in range 1
let c1 = @m.xota.xm5a.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5a.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xota.xm5b.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5b.msky130_fd_pr__nfet_01v8_lvt[cgd]
let c1 = c1 + @m.xota.xm5c.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5c.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xota.xm5d.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5d.msky130_fd_pr__nfet_01v8_lvt[cgd]
let c1 = c1 + @m.xota.xm5e.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5e.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xota.xm5f.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5f.msky130_fd_pr__nfet_01v8_lvt[cgd]
let c1 = c1 + @m.xota.xm5g.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5g.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xota.xm5h.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5h.msky130_fd_pr__nfet_01v8_lvt[cgd]
let c1 = c1 + @m.xota.xm5i.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5i.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xota.xm5j.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5j.msky130_fd_pr__nfet_01v8_lvt[cgd]
let c1 = c1 + @m.xota.xm5k.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5k.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xota.xm5l.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5l.msky130_fd_pr__nfet_01v8_lvt[cgd]
let c1 = c1 + @m.xota.xm5m.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5m.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xota.xm5n.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5n.msky130_fd_pr__nfet_01v8_lvt[cgd]
let c1 = c1 + @m.xota.xm5o.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5o.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xota.xm5p.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5p.msky130_fd_pr__nfet_01v8_lvt[cgd]
let c1 = c1 + v(range_value) * (@m.xota.xm5xa.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5xa.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xota.xm5xb.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5xb.msky130_fd_pr__nfet_01v8_lvt[cgd])
let c1 = c1 + v(range_value) * (@m.xota.xm5xc.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5xc.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xota.xm5xd.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5xd.msky130_fd_pr__nfet_01v8_lvt[cgd])
let c1 = c1 + v(range_value) * (@m.xota.xm5xe.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5xe.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xota.xm5xf.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5xf.msky130_fd_pr__nfet_01v8_lvt[cgd])
let c1 = c1 + v(range_value) * (@m.xota.xm5xg.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5xg.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xota.xm5xh.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5xh.msky130_fd_pr__nfet_01v8_lvt[cgd])
let c1 = c1 + v(range_value) * (@m.xota.xm5xi.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5xi.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xota.xm5xj.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5xj.msky130_fd_pr__nfet_01v8_lvt[cgd])
let c1 = c1 + v(range_value) * (@m.xota.xm5xk.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5xk.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xota.xm5xl.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5xl.msky130_fd_pr__nfet_01v8_lvt[cgd])
let c1 = c1 + v(range_value) * (@m.xota.xm5xm.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5xm.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xota.xm5xn.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5xn.msky130_fd_pr__nfet_01v8_lvt[cgd])
let c1 = c1 + v(range_value) * (@m.xota.xm5xo.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5xo.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xota.xm5xp.msky130_fd_pr__nfet_01v8_lvt[cgg] - @m.xota.xm5xp.msky130_fd_pr__nfet_01v8_lvt[cgd])
let c2 = v(cload_value) + 0.2e-12

* Rc that puts the zero on the output pole with C1 included, the output
* pole, the zero and the third pole of the Rc-Cc branch
let rc_null = (1 + (c1 + c2) / cc) / gm5
let fp2 = gm5 * cc / (2 * pi * (c1 * c2 + cc * (c1 + c2)))
let fz = 1 / (2 * pi * cc * (rc - 1 / gm5))
let fp3 = (c1 + cc) / (2 * pi * rc * c1 * cc)

let gm1_us = gm1 * 1e6
let cc_pf = cc * 1e12
let ib_ua = abs(ib) * 1e6
let gmrb = @m.xbias.xn1.msky130_fd_pr__nfet_01v8_lvt[gm] * rb
let gm5_ms = gm5 * 1e3
let rc_kohm = rc * 1e-3
let gm5_rc = gm5 * rc
let c1_pf = c1 * 1e12
let rc_null_kohm = rc_null * 1e-3
let fz_mhz = fz * 1e-6
let fp2_mhz = fp2 * 1e-6
let fp3_mhz = fp3 * 1e-6
print gm1_us cc_pf ib_ua gmrb gm5_ms rc_kohm gm5_rc c1_pf rc_null_kohm fz_mhz fp2_mhz fp3_mhz

ac dec 20 100 1G
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 20 100 1G
set wr_vecnames
set wr_singlescale
wrdata tian.txt ac1.v(fb) ac1.i(vtian) ac2.v(fb) ac2.i(vtian)
.endc
.end
