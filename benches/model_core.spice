* BIAS AND CORE AS ONE BLOCK
* The model's block runs drive the core's input straight from the 10 kohm source, with the pad switch,
* mux, shifters and ESD pad left out. The trim bits sit on the rails, as the shifters hold them.
.include ../analog/babt_bias.spice
.include ../analog/babt_core.spice

.param vin=0.6 code0=0 code1=0 code2=0 code3=0 code4=1

* SUPPLIES
vdd vdd 0 {vdd}
vcc vccd 0 {vccd}

* REFERENCE
* the bench's 10 uA through a kit nfet mirror, as in the whole path
iref vccd nref 10u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.5 as=2.5 pd=12 ps=12
xnsink ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.5 as=2.5 pd=12 ps=12

* INPUT
vsrc src 0 dc {vin} ac 1
rsrc src inp 10k

* CONTROL
vpd pd 0 0
vpdb pd_b 0 {vdd}
vboost boost 0 0
vboostb boost_b 0 {vdd}
vt0 t0 0 {code0*vdd}
vt1 t1 0 {code1*vdd}
vt2 t2 0 {code2*vdd}
vt3 t3 0 {code3*vdd}
vt4 t4 0 {code4*vdd}
vtb0 t_b0 0 {(1-code0)*vdd}
vtb1 t_b1 0 {(1-code1)*vdd}
vtb2 t_b2 0 {(1-code2)*vdd}
vtb3 t_b3 0 {(1-code3)*vdd}
vtb4 t_b4 0 {(1-code4)*vdd}

* BLOCK
xbias vdd 0 ibias pd pd_b boost boost_b vbn vbp vbpc babt_bias
xcore vdd 0 inp out out vbn vbp vbpc pd t0 t1 t2 t3 t4 t_b0 t_b1 t_b2 t_b3 t_b4 babt_core
cload out 0 12p
