BABT channel switch on-resistance at 0.75 V, each channel of one bank in turn

* Copy n of the bank has channel n alone closed, with 1 mV across it. The tested channel has a
* source of its own, so the open channels' leakage stays out of the current that is read.
.param vch=0.75 vbus=0.749

* SUPPLIES AND TERMINALS
von on 0 {vdd}
voff off 0 0
vrest rest 0 {vch}
vbus bus 0 {vbus}
vin0 in0 0 {vch}
vin1 in1 0 {vch}
vin2 in2 0 {vch}
vin3 in3 0 {vch}
vin4 in4 0 {vch}
vin5 in5 0 {vch}
vin6 in6 0 {vch}
vin7 in7 0 {vch}

* BANKS
xm0 in0 rest rest rest rest rest rest rest on off off off off off off off bus 0 babt_mux8
xm1 rest in1 rest rest rest rest rest rest off on off off off off off off bus 0 babt_mux8
xm2 rest rest in2 rest rest rest rest rest off off on off off off off off bus 0 babt_mux8
xm3 rest rest rest in3 rest rest rest rest off off off on off off off off bus 0 babt_mux8
xm4 rest rest rest rest in4 rest rest rest off off off off on off off off bus 0 babt_mux8
xm5 rest rest rest rest rest in5 rest rest off off off off off on off off bus 0 babt_mux8
xm6 rest rest rest rest rest rest in6 rest off off off off off off on off bus 0 babt_mux8
xm7 rest rest rest rest rest rest rest in7 off off off off off off off on bus 0 babt_mux8

.control
op
let ron_ohm = 0
foreach n 0 1 2 3 4 5 6 7
  let ron = (v(in$n) - v(bus)) / abs(i(vin$n))
  if ron > ron_ohm
    let ron_ohm = ron
  end
end
print ron_ohm
.endc
.end
