BABT input-referred noise, 100 Hz to 10 MHz, channel 3 with its 10 kohm source
.include babt_static.spice
.param vdd_ac=0

vch3 src3 0 dc 0.6 ac 1
cload pad 0 12p

.control
* KLU aborts .noise, so the solver is pinned
option sparse

* WHOLE CHANNEL
noise v(pad) vch3 dec 20 100 10meg 1

* BUFFER WITHOUT ITS SOURCE
* rsrc3 is silenced for a second run at the same operating point, and the source's share is the difference in quadrature
* each plot is read by name to avoid a stale figure from a run that failed
alter @r.xdut.rsrc3[noisy]=0
noise v(pad) vch3 dec 20 100 10meg 1

let noise_uvrms = noise2.inoise_total * 1e6
let buffer_noise_uvrms = noise4.inoise_total * 1e6
let source_noise_uvrms = sqrt(noise2.inoise_total^2 - noise4.inoise_total^2) * 1e6
print noise_uvrms buffer_noise_uvrms source_noise_uvrms
.endc
.end
