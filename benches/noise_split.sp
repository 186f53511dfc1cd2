refbuf input noise by device group, from the schematic
* ---------------------------------------------------------------------------
* noise_split.sp -- contributions to the input noise at 100 kHz
* ---------------------------------------------------------------------------
.param cload=6e-12 track=1 vin=0.3 range=0
.include benches/unity_noise.spice

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* Device names are the schematic's, so this deck belongs to a configuration
* in which no cell is drawn.
* KLU gives wrong noise results, so the sparse solver is used
.options sparse

.control
noise v(vout) vsrc dec 1 100k 100k 1
setplot noise1
let gain = onoise_spectrum / inoise_spectrum

* input pair
let pair = onoise.m.xota.xm1a.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xota.xm1b.msky130_fd_pr__pfet_01v8_lvt^2
let pair = pair + onoise.m.xota.xm1c.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xota.xm1d.msky130_fd_pr__pfet_01v8_lvt^2
let pair = pair + onoise.m.xota.xm2a.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xota.xm2b.msky130_fd_pr__pfet_01v8_lvt^2
let pair = pair + onoise.m.xota.xm2c.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xota.xm2d.msky130_fd_pr__pfet_01v8_lvt^2

* NMOS mirror
let mirror = onoise.m.xota.xm3a.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota.xm3b.msky130_fd_pr__nfet_01v8_lvt^2
let mirror = mirror + onoise.m.xota.xm3c.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota.xm3d.msky130_fd_pr__nfet_01v8_lvt^2
let mirror = mirror + onoise.m.xota.xm4a.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota.xm4b.msky130_fd_pr__nfet_01v8_lvt^2
let mirror = mirror + onoise.m.xota.xm4c.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota.xm4d.msky130_fd_pr__nfet_01v8_lvt^2

* poly resistors of the amplifier and bias
let poly = onoise_r.xota.xrc.rbody^2 + onoise_r.xota.xrc.rhead^2
let poly = poly + onoise_r.xbias.xrb.rbody^2 + onoise_r.xbias.xrb.rhead^2
let poly = poly + onoise_r.xbias.xdr1.rbody^2 + onoise_r.xbias.xdr1.rhead^2
let poly = poly + onoise_r.xbias.xdr2.rbody^2 + onoise_r.xbias.xdr2.rhead^2

* rest of the amplifier, bias, switches and load
let rest = onoise.m.xota.xm5a.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota.xm5b.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xota.xm5c.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota.xm5d.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xota.xm5e.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota.xm5f.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xota.xm5g.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota.xm5h.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xota.xm5i.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota.xm5j.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xota.xm5k.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota.xm5l.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xota.xm5m.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota.xm5n.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xota.xm5o.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota.xm5p.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xota.xm6a.msky130_fd_pr__pfet_01v8^2 + onoise.m.xota.xm6b.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xota.xm6c.msky130_fd_pr__pfet_01v8^2 + onoise.m.xota.xm6d.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xota.xm6e.msky130_fd_pr__pfet_01v8^2 + onoise.m.xota.xm6f.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xota.xm6g.msky130_fd_pr__pfet_01v8^2 + onoise.m.xota.xm6h.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xota.xm6i.msky130_fd_pr__pfet_01v8^2 + onoise.m.xota.xm6j.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xota.xm6k.msky130_fd_pr__pfet_01v8^2 + onoise.m.xota.xm6l.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xota.xm6m.msky130_fd_pr__pfet_01v8^2 + onoise.m.xota.xm6n.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xota.xm6o.msky130_fd_pr__pfet_01v8^2 + onoise.m.xota.xm6p.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xota.xt1.msky130_fd_pr__pfet_01v8^2 + onoise.m.xota.xt2.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xota.xccn.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota.xrsn.msky130_fd_pr__nfet_01v8^2
let rest = rest + onoise.m.xota.xoun.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota.xpdo.msky130_fd_pr__nfet_01v8^2
let rest = rest + onoise.m.xota.xccp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xota.xrsp.msky130_fd_pr__pfet_01v8_lvt^2
let rest = rest + onoise.m.xota.xoup.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xcal.xfbn.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xcal.xcan.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xcal.xfbp.msky130_fd_pr__pfet_01v8_lvt^2
let rest = rest + onoise.m.xcal.xcap.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xbias.xn1.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xbias.xn2a.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xbias.xn2b.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xbias.xn2c.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xbias.xn2d.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xbias.xsu2.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xbias.xok1a.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xbias.xok1b.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xbias.xok2a.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xbias.xok2b.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xbias.xok2c.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xbias.xok6a.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xbias.xok6b.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xbias.xnen.msky130_fd_pr__nfet_01v8^2 + onoise.m.xbias.xsu3.msky130_fd_pr__nfet_01v8^2
let rest = rest + onoise.m.xbias.xsu4.msky130_fd_pr__nfet_01v8^2 + onoise.m.xbias.xpd2.msky130_fd_pr__nfet_01v8^2
let rest = rest + onoise.m.xbias.xokn.msky130_fd_pr__nfet_01v8^2 + onoise.m.xbias.xp1.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xbias.xp2.msky130_fd_pr__pfet_01v8^2 + onoise.m.xbias.xsu1.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xbias.xpd1.msky130_fd_pr__pfet_01v8^2 + onoise.m.xbias.xdsw.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xbias.xok5a.msky130_fd_pr__pfet_01v8^2 + onoise.m.xbias.xok5b.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xbias.xok3a.msky130_fd_pr__pfet_01v8^2 + onoise.m.xbias.xok3b.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xbias.xokp.msky130_fd_pr__pfet_01v8^2 + onoise.m.xbias.xok4.msky130_fd_pr__pfet_01v8_lvt^2
let rest = rest + onoise.m.xload.xmn.msky130_fd_pr__nfet_01v8^2 + onoise.m.xload.xmp.msky130_fd_pr__pfet_01v8_lvt^2

* DAC, with the latch and the kit control cells, is what remains of the total
let dac = onoise_spectrum^2 - pair - mirror - poly - rest
if dac < 0
  let dac = 0
end

let en_nv = inoise_spectrum * 1e9
let en_pair_nv = sqrt(pair) / gain * 1e9
let en_mirror_nv = sqrt(mirror) / gain * 1e9
let en_dac_nv = sqrt(dac) / gain * 1e9
let en_res_nv = sqrt(poly) / gain * 1e9
print en_nv en_pair_nv en_mirror_nv en_dac_nv en_res_nv
.endc
.end
