BABT output switch on-resistance at 0.75 V

.param vout=0.75 vpad=0.749

* SUPPLIES AND TERMINALS
von on 0 {vdd}
vout out 0 {vout}
vpad pad 0 {vpad}

* SWITCH
xs out pad on 0 babt_outsw

.control
op
let ron_ohm = (v(out) - v(pad)) / abs(i(vout))
print ron_ohm
.endc
.end
