.subckt babt_bank bus_a bus_b inp sel_a sel_a_b sel_b sel_b_b vss

* BANK SWITCHES
* nfet_01v8_lvt alone: with VDD absent its gate sits at 0 V, and no live node can forward-bias a
* junction. W 8 adds at most 0.8 kohm to the channel's at 0.75 V.
xna bus_a sel_a inp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=17.16
xnb bus_b sel_b inp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=17.16

* DUMMIES
* Through the dead time of a bank change inp is held only by the pair's gate, which the loop
* bootstraps, so the charge that the opening switch leaves on inp pulls the buffer well below 0.3 V.
* A dummy of half the switch's width, on the complement, takes that charge back.
xda inp sel_a_b inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb inp sel_b_b inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
