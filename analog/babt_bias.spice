.subckt babt_bias vdd vss ibias pd pd_b boost boost_b vbn vbp vbpc

* HEADER
* wide enough that its drop stays near the core's own headers' 2 mV; at W 20 it dropped 10 mV, and
* every pfet mirrored from vbp ran about 20 % above the reference
xhd vddb pd vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=12 ad=30 as=30 pd=132 ps=132

* REFERENCE
* 10 uA diode at 0.25 uA/um, L 1
xref ibias ibias vddb vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=10 as=10 pd=48 ps=48
* 12 kohm with the line's capacitance filters the bench reference's noise above about 100 kHz
xrf ibias_sw vbp vss sky130_fd_pr__res_high_po w=1 l=36
xcf vbp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PARK
* vbp is held at VDD in power-down, so every pfet that it drives starts off at power-up and turns on
* only as vbp falls. W 4 parks vbp's 13 pF within about 60 ns at ss_cold, for an enable soon after
* a disable.
xpark vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CUT
* The die's 10 uA sink would draw from the park, so the reference side is cut from vbp in
* power-down. The sink also empties the ibias line meanwhile. The cut's gates follow pd through
* about 30 ns of RC, so the reference diode refills the line before vbp meets it; otherwise a
* line of 10 pF pulls vbp down by half a volt in nanoseconds and turns the tail on at once.
xcutp ibias pd_slow ibias_sw vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcutn ibias pd_b_slow ibias_sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp pd pd_slow vss sky130_fd_pr__res_high_po w=1 l=450
xcdp pd_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrdn pd_b pd_b_slow vss sky130_fd_pr__res_high_po w=1 l=450
xcdn pd_b_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* FAST START
* For the 50 cycles (1 us) of boost after power-up the sequencer shorts the filter resistor, so the
* reference diode settles the 13 pF of gates on vbp directly instead of through 12 kohm. The
* bypass sits behind the cut, because boost outlasts a disable.
xbyn ibias_sw boost vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbyp ibias_sw boost_b vbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbn must lead the tail, or the tail's current has no path to the mirror and lifts the pair's
* source and drains to VDD, which kicks the node through the gate. A few uA into vbn during boost
* turns the replica sink and the cascodes on while vbp is still falling.
xbvn vbn boost_b vddb vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NFET BIAS
* no cascodes in the chain from ibias to vbpc, so the bias cannot lock up at power-up
xp2 vbn vbp vddb vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=10 as=10 pd=48 ps=48
* weak inversion, matches the replica sink; eight fingers, so that xn2 and xn3 share a centroid
xn2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=8 ad=25 as=25 pd=110 ps=110

* CASCODE GATE
* quarter width at L 4 puts vbpc about 0.25 V below vbp, enough for the reference's VSD(sat)
xp3 vbpc vbpc vddb vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=21 ps=21
xn3 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=8 ad=25 as=25 pd=110 ps=110

* POWER-DOWN
xoffpc vbpc pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
