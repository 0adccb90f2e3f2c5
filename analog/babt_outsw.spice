.subckt babt_outsw out pad oe vss

* nfet_01v8_lvt alone, so the pad stays released with VDD absent. 120 um keeps R_on
* near 46 ohm at 0.75 V, fs_hot, where the 100 um of the first release read 55 ohm without its pfet.
xn out oe pad vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=30 as=30 pd=132 ps=132

.ends
