.subckt babt_outsw out pad oe oe_b vdd vss

* nfet carries the whole range at ss_cold; 80 um keeps R_on under 60 ohm at 0.75 V
xn out oe pad vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=20 as=20 pd=88 ps=88
* pfet helps near 0.75 V at ff_hot and halves the charge injected on oe
xp out oe_b pad vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=20 as=20 pd=88 ps=88

cw1 pad vss 30f

.ends
