refbuf input noise in unity gain, noiseless source
* ---------------------------------------------------------------------------
* noise.sp -- input-referred noise of the buffer in unity gain
* ---------------------------------------------------------------------------
.param cload=6e-12 track=1 vin=0.3 range=0
.include benches/unity_noise.spice

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* KLU gives wrong noise results, so the sparse solver is used
.options sparse

.control
noise v(vout) vsrc dec 1 100k 100k 1
setplot noise1
let en_nv = inoise_spectrum * 1e9
print en_nv
.endc
.end
