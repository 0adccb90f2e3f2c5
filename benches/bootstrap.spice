* WHOLE SIGNAL PATH AT ONE INPUT LEVEL
.include babt_static.spice
.param vdd_ac=0 vin=0.3

vch3 src3 0 {vin}
cload pad 0 12p
