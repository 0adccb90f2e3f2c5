BABT supply rejection, VDD to pad at 10 kHz
.include babt_static.spice
.param vdd_ac=1

.param vin=0.6
vch3 src3 0 {vin}
cload pad 0 12p

.control
save v(pad)
ac lin 1 10k 10k
let psrr_db = -vdb(pad)
print psrr_db
.endc
.end
