BABT gain error, channel 3 ramped 0.3 to 0.75 V at 1 mV/us and read in 1 mV steps
.include babt_static.spice
.param vdd_ac=0

* A quasi-static ramp in place of a DC sweep: under the kit's HSPICE compatibility mode every DC
* sweep point falls back to gmin stepping, which is eight times slower. At 1 mV/us the pad lags
* the input by about 15 uV, the same at every point, so the slope is not affected.
vch3 src3 0 pwl(0 0.299 10u 0.299 462u 0.751)
cload pad 0 12p

.control
save v(src3) v(pad)
tran 1u 462u 10u 1u
linearize v(src3) v(pad)
wrdata dcsweep.dat v(src3) v(pad)
.endc
.end
