BABT leakage of the open switches into the selected node, sixteen channels
.include babt_bench.spice

* Channel 3 on bank A or channel 11 on bank B is read at {vsel} while the other fifteen nodes sit at
* {vrest}. The read against all nodes equal gives the error that the open switches cause.
.param vsel=0.3 vrest=0.75 bankb=0
* the errors are microvolts, so each operating point is solved well past the default tolerance
.options reltol=1e-6

* SUPPLIES
vdd vdd 0 {vdd}
vcc vccd 0 {vccd}
vio vddio 0 {vddio}

* CHANNELS
vch3 src3 0 {bankb * vrest + (1 - bankb) * vsel}
vch11 src11 0 {bankb * vsel + (1 - bankb) * vrest}
vch0 src0 0 {vrest}
vch1 src1 0 {vrest}
vch2 src2 0 {vrest}
vch4 src4 0 {vrest}
vch5 src5 0 {vrest}
vch6 src6 0 {vrest}
vch7 src7 0 {vrest}
vch8 src8 0 {vrest}
vch9 src9 0 {vrest}
vch10 src10 0 {vrest}
vch12 src12 0 {vrest}
vch13 src13 0 {vrest}
vch14 src14 0 {vrest}
vch15 src15 0 {vrest}

* LOGIC STATE
* the selected channel and its bank switch, active at trim code 16, as the sequencer holds them
vlo lo 0 0
vhi hi 0 {vccd}
vena ena 0 {(1 - bankb) * vccd}
venb enb 0 {bankb * vccd}
xdut vdd vccd vddio src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 src12 src13 src14 src15
+ lo lo lo ena lo lo lo lo lo lo lo enb lo lo lo lo ena enb hi lo lo lo lo lo lo hi pad babt_bench
cload pad 0 12p

.control
save v(pad)
alterparam bankb=0
alterparam vsel=0.3
alterparam vrest=0.75
reset
op
let bank_a_mixed_low = v(pad)
print bank_a_mixed_low

alterparam bankb=0
alterparam vsel=0.3
alterparam vrest=0.3
reset
op
let bank_a_equal_low = v(pad)
print bank_a_equal_low

alterparam bankb=0
alterparam vsel=0.75
alterparam vrest=0.3
reset
op
let bank_a_mixed_high = v(pad)
print bank_a_mixed_high

alterparam bankb=0
alterparam vsel=0.75
alterparam vrest=0.75
reset
op
let bank_a_equal_high = v(pad)
print bank_a_equal_high

alterparam bankb=1
alterparam vsel=0.3
alterparam vrest=0.75
reset
op
let bank_b_mixed_low = v(pad)
print bank_b_mixed_low

alterparam bankb=1
alterparam vsel=0.3
alterparam vrest=0.3
reset
op
let bank_b_equal_low = v(pad)
print bank_b_equal_low

alterparam bankb=1
alterparam vsel=0.75
alterparam vrest=0.3
reset
op
let bank_b_mixed_high = v(pad)
print bank_b_mixed_high

alterparam bankb=1
alterparam vsel=0.75
alterparam vrest=0.75
reset
op
let bank_b_equal_high = v(pad)
print bank_b_equal_high
.endc
.end
