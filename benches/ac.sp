BABT bandwidth, channel 3 source to pad into 12 pF
.include babt_static.spice
.param vdd_ac=0

.param vin=0.6
vch3 src3 0 dc {vin} ac 1
cload pad 0 12p

.control
save v(pad)
ac dec 40 10k 1g
wrdata ac.dat vm(pad)
.endc
.end
