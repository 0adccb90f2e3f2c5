.subckt babt_buffer vdd vss inp fb out ia ib vbn vbp pd

* FIRST STAGE HEADER AND TAIL
* the header also feeds both level-shift sources; 3 mV drop at ss_cold
xhd1 vdd1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.35 nf=32 ad=80 as=80 pd=352 ps=352
* 72 uA at the bias diode's 0.25 uA/um and L 1
xtail cs vbp vdd1 vdd sky130_fd_pr__pfet_01v8 w=288 l=1 nf=24 ad=72 as=72 pd=316.8 ps=316.8

* INPUT PAIR
* 80 um2 a side at 0.19 uA/um: VSG 0.67 V at ss_cold leaves 0.2 V for tail and header at 0.75 V in
xpin dinp inp cs cs sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=40 as=40 pd=176 ps=176
xpfb dfb fb cs cs sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=40 as=40 pd=176 ps=176

* BOOTSTRAPPED CASCODES
* 0.086 uA/um, a little denser than the replica diode, so the pair's VDS sits under IR at fs_hot
xcin ib y dinp dinp sky130_fd_pr__pfet_01v8_lvt w=360 l=0.5 nf=36 ad=90 as=90 pd=396 ps=396
xcfb ia y dfb dfb sky130_fd_pr__pfet_01v8_lvt w=360 l=0.5 nf=36 ad=90 as=90 pd=396 ps=396

* REPLICA
* 10 uA through 13.7 kohm: pair VDS 0.12 V at ss_cold, 0.16 V at fs_hot
xrep cs rr vss sky130_fd_pr__res_high_po w=1 l=42
xdrep y y rr rr sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=30 as=30 pd=132 ps=132
* weakly inverted, 1:1 with the bias diode
xsink y vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=25 as=25 pd=110 ps=110

* MIRROR
* 38 uA (pair, level shift and half the DAC) at 0.21 uA/um; gates on g, a level shift above ia
* eight fingers each, so that the two halves interleave ABBA BAAB about one centroid
xmfb ia g vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.5 nf=8 ad=45 as=45 pd=198 ps=198
xmin ib g vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.5 nf=8 ad=45 as=45 pd=198 ps=198

* LEVEL SHIFTS
* Ils of about 4 uA, each source 80 um2 because the two sources' mismatch is a trimmed offset
xilsa g vbp vdd1 vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=10 as=10 pd=44 ps=44
xilsb g5 vbp vdd1 vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=10 as=10 pd=44 ps=44
* The shift is the VGS of the mirror's own device type at about 25 times lower density, so the
* mirror drains sit near 4 kT/q at every corner and follow neither the nfet nor the resistor corner.
xsha g g ia vss sky130_fd_pr__nfet_01v8_lvt w=440 l=0.5 nf=44 ad=110 as=110 pd=484 ps=484
xshb g5 g5 ib vss sky130_fd_pr__nfet_01v8_lvt w=440 l=0.5 nf=44 ad=110 as=110 pd=484 ps=484
* 8 pF, several times the gate load, so g and g5 follow ia and ib above the shift's corner
xcba g ia sky130_fd_pr__cap_mim_m3_1 w=64 l=64
xcbb g5 ib sky130_fd_pr__cap_mim_m3_1 w=64 l=64

* SECOND STAGE
xhd2 vdd2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 ad=100 as=100 pd=440 ps=440
* 250 uA; L 1 tracks the tail, so the driver's current follows the mirror's
xload out vbp vdd2 vdd sky130_fd_pr__pfet_01v8 w=1000 l=1 nf=50 ad=250 as=250 pd=1050 ps=1050
* near the mirror's density and L, so V(ib) stays within 6 mV of V(ia) at every corner
xdrv out g5 vss vss sky130_fd_pr__nfet_01v8_lvt w=920 l=0.5 nf=46 ad=230 as=230 pd=1012 ps=1012

* MILLER COMPENSATION
xcc ib cz sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* about 1.3 kohm, above 1/gm5 because g5 carries only part of ib's signal near unity gain
xrz cz out vss sky130_fd_pr__res_high_po w=1 l=3

* POWER-DOWN CLAMPS
* ia and ib to ground; g and g5 follow through the shift devices
xoffib ib pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffia ia pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
