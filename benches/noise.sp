BABT input-referred noise, 100 Hz to 10 MHz, channel 3 with its 10 kohm source
.include babt_static.spice
.param vdd_ac=0

vch3 src3 0 dc 0.6 ac 1
cload pad 0 12p

.control
noise v(pad) vch3 dec 20 100 10meg 1
setplot noise2
let noise_uvrms = inoise_total * 1e6
print noise_uvrms
.endc
.end
