refbuf input noise in unity gain, noiseless source
* ---------------------------------------------------------------------------
* noise.sp -- input-referred noise of the buffer in unity gain
* ---------------------------------------------------------------------------
.param cload=6e-12 track=1 vin=0.3

* ---------------------------------------------------------------------------
* Supplies and controls
* ---------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

ven  en_in  0 {vddd}
vcal cal_in 0 0
vrst rst_in 0 0
xbon  en_in  0 0 vddd vddd on    sky130_fd_sc_hd__buf_2
xion  on     0 0 vddd vddd on_b  sky130_fd_sc_hd__inv_1
xbcal cal_in 0 0 vddd vddd cal   sky130_fd_sc_hd__buf_2
xical cal    0 0 vddd vddd cal_b sky130_fd_sc_hd__inv_1
xbrst rst_in 0 0 vddd vddd rst   sky130_fd_sc_hd__buf_2
xirst rst    0 0 vddd vddd rst_b sky130_fd_sc_hd__inv_1

* trim code 32, HALF and STROBE low
vhi  code_hi 0 {vddd}
vlo  code_lo 0 0
xbhi code_hi 0 0 vddd vddd d_hi  sky130_fd_sc_hd__buf_2
xihi d_hi    0 0 vddd vddd d_hib sky130_fd_sc_hd__inv_1
xblo code_lo 0 0 vddd vddd d_lo  sky130_fd_sc_hd__buf_2
xilo d_lo    0 0 vddd vddd d_lob sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Input and load
* ---------------------------------------------------------------------------
* source resistor kept silent so that only the buffer is measured
vsrc vin_src 0 dc {vin} ac 1
rsrc vin_src vin 10k noisy=0

.include benches/load.spice
vtrk  track_g  0 {track*vdd}
vtrkb track_gb 0 {(1-track)*vdd}
xload vout vdda 0 track_g track_gb refbuf_load

* ---------------------------------------------------------------------------
* Buffer
* ---------------------------------------------------------------------------
xbias vdda 0 on on_b pb ok refbuf_bias
xota  vdda 0 vin inn vo vout pb cal cal_b rst rst_b on on_b trima trimb refbuf_ota
xcal  vdda 0 vin vout inn cal cal_b refbuf_cal
xtrim vdda 0 pb on on_b d_lo d_lo d_lo d_lo d_lo d_hi d_lob d_lob d_lob d_lob d_lob d_hib
+     d_lo d_lob trima trimb refbuf_trim
* latch on VO, held in precharge
xlatch vdda 0 vo vin d_lo cmp refbuf_latch

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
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
let mirror = onoise.m.xota.xm3.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xota.xm4.msky130_fd_pr__nfet_01v8_lvt^2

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
let rest = rest + onoise.m.xbias.xsu2.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xbias.xok1.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xbias.xok2.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xbias.xok6.msky130_fd_pr__nfet_01v8_lvt^2
let rest = rest + onoise.m.xbias.xnen.msky130_fd_pr__nfet_01v8^2 + onoise.m.xbias.xsu3.msky130_fd_pr__nfet_01v8^2
let rest = rest + onoise.m.xbias.xsu4.msky130_fd_pr__nfet_01v8^2 + onoise.m.xbias.xpd2.msky130_fd_pr__nfet_01v8^2
let rest = rest + onoise.m.xbias.xokn.msky130_fd_pr__nfet_01v8^2 + onoise.m.xbias.xp1.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xbias.xp2.msky130_fd_pr__pfet_01v8^2 + onoise.m.xbias.xsu1.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xbias.xpd1.msky130_fd_pr__pfet_01v8^2 + onoise.m.xbias.xdsw.msky130_fd_pr__pfet_01v8^2
let rest = rest + onoise.m.xbias.xok5.msky130_fd_pr__pfet_01v8^2 + onoise.m.xbias.xok3.msky130_fd_pr__pfet_01v8^2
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
