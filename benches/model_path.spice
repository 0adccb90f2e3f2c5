* WHOLE SIGNAL PATH FOR THE MODEL'S COMPARISON
* The operating point and .noise take the DC value of the channel source, the ramp its PWL.
.include babt_static.spice
.param vdd_ac=0

vch3 src3 0 dc 0.6 ac 1 pwl(0 0.299 10u 0.299 462u 0.751)
cload pad 0 12p
