BABT gain error, channel 3 swept 0.3 to 0.75 V in 1 mV steps
.include babt_static.spice
.param vdd_ac=0

vch3 src3 0 0.6
cload pad 0 12p

.control
save v(pad)
dc vch3 0.299 0.751 0.001
wrdata dcsweep.dat v(pad)
.endc
.end
