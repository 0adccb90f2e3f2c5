.subckt babt_bias vdd vss ibias pd pd_b boost boost_b vbn vbp vbpc

xhd vddb pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=2 ad=5 as=5 pd=24 ps=24

* REFERENCE
* 10 uA diode at 0.25 uA/um, L 1
xref ibias ibias vddb vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=10 as=10 pd=48 ps=48
* 12 kohm with the line's capacitance filters the bench reference's noise above about 100 kHz
xrf ibias vbp vss sky130_fd_pr__res_high_po w=1 l=36
xcf vbp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* FAST START
* vbp sits at 0 V in power-down, so every pfet that it drives starts fully on. For ten cycles (200 ns)
* after power-up the sequencer shorts the filter resistor, and the reference diode pulls the 13 pF of
* gates on vbp up directly instead of through 12 kohm. Both polarities, because vbp starts at 0 V.
xbyn ibias boost vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbyp ibias boost_b vbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NFET BIAS
* no cascodes in the chain from ibias to vbpc, so the bias cannot lock up at power-up
xp2 vbn vbp vddb vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=10 as=10 pd=48 ps=48
* weak inversion, matches the replica sink
xn2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=25 as=25 pd=110 ps=110

* CASCODE GATE
* quarter width at L 4 puts vbpc about 0.25 V below vbp, enough for the reference's VSD(sat)
xp3 vbpc vbpc vddb vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21 ps=21
xn3 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=25 as=25 pd=110 ps=110

* POWER-DOWN
xoffpc vbpc pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw1 vbp vss 50f
cw2 vbn vss 50f
cw3 vbpc vss 50f

.ends
