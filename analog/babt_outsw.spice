.subckt babt_outsw out pad oe oe_b vdd vss

* nfet carries the whole range at ss_cold; 100 um keeps R_on under 60 ohm at 0.75 V
xn out oe pad vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=25 as=25 pd=110 ps=110
* pfet helps near 0.75 V at ff_hot and halves the charge injected on oe
xp out oe_b pad vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=25 as=25 pd=110 ps=110

cw1 pad vss 30f

.ends
