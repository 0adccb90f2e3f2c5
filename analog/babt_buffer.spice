.subckt babt_buffer vdd vss inp fb out ia ib vbn vbp pd

* FIRST STAGE HEADER AND TAIL
* header on its own, so the 400 uA of the second stage drops nothing across it
xhd1 vdd1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=10 ad=25 as=25 pd=110 ps=110
* 50 uA at 0.25 uA/um, L 1 matches the bias diode; VSD(sat) under 0.15 V at ss_cold
xtail cs vbp vdd1 vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=20 ad=50 as=50 pd=220 ps=220

* INPUT PAIR
* 80 um2 a side for 1.7 mV sigma; 20 uA at 0.125 uA/um puts IC near 0.4; well on cs
xpin dinp inp cs cs sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=40 as=40 pd=176 ps=176
xpfb dfb fb cs cs sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=40 as=40 pd=176 ps=176

* BOOTSTRAPPED CASCODES
* 4x below the pair's density, so VSG sits about 75 mV under the pair's; each in its own well on its source
xcin ib y dinp dinp sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=32 ad=160 as=160 pd=672 ps=672
xcfb ia y dfb dfb sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=32 ad=160 as=160 pd=672 ps=672

* REPLICA
* 10 uA through 15 kohm sets the pair's VDS to about 0.15 V
xrep cs rr vss sky130_fd_pr__res_high_po w=1 l=46
* matched to the cascodes at half their current
xdrep y y rr rr sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=16 ad=80 as=80 pd=336 ps=336
* weakly inverted sink, 1:1 with the bias diode
xsink y vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=25 as=25 pd=110 ps=110

* MIRROR
* 0.1 uA/um at L 1 keeps V(ia) as low as the nfet_01v8_lvt allows
xmfb ia ia vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=20 ad=50 as=50 pd=220 ps=220
xmin ib ia vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=20 ad=50 as=50 pd=220 ps=220

* SECOND STAGE
xhd2 vdd2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 ad=100 as=100 pd=440 ps=440
* 400 uA; L 0.5 at the bias diode's VSG gives about 0.8 uA/um
xload out vbp vdd2 vdd sky130_fd_pr__pfet_01v8 w=500 l=0.5 nf=50 ad=125 as=125 pd=550 ps=550
* 0.4 uA/um, so its VGS stays within about 60 mV of V(ia) and the mirror drains match
xdrv out ib vss vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 nf=50 ad=250 as=250 pd=1050 ps=1050

* MILLER COMPENSATION
xcc ib cz sky130_fd_pr__cap_mim_m3_1 w=44 l=44
* about 1.5/gm5, a left-half-plane zero near the second pole
xrz cz out vss sky130_fd_pr__res_high_po w=1 l=1

* POWER-DOWN CLAMPS
* second-stage gate to ground, so out carries no current while the header is off
xoffib ib pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffia ia pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ESTIMATED WIRE LOADS
cw1 cs vss 20f
cw2 ib vss 30f
cw3 out vss 50f
cw4 y vss 20f
cw5 ia vss 20f

.ends
