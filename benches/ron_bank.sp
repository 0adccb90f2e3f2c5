BABT bank switch on-resistance at 0.75 V, each bank in turn

* Copy a closes bank A's switch and copy b bank B's, with 1 mV from the bank bus to inp. The
* dummies' gates are held at 0 V with the open switch's, which leaves the DC current unchanged.
.param vch=0.75 vinp=0.749

* SUPPLIES AND TERMINALS
von on 0 {vdd}
voff off 0 0
vrest rest 0 {vch}
vinp inp 0 {vinp}
vina ina 0 {vch}
vinb inb 0 {vch}

* SWITCHES
xa ina rest inp on off off off 0 babt_bank
xb rest inb inp off off on off 0 babt_bank

.control
op
let ron_a = (v(ina) - v(inp)) / abs(i(vina))
let ron_b = (v(inb) - v(inp)) / abs(i(vinb))
let ron_ohm = ron_a
if ron_b > ron_ohm
  let ron_ohm = ron_b
end
print ron_ohm
.endc
.end
