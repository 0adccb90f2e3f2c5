BABT bias currents into replicas of the core's tail and sink, after boost

* SUPPLIES
vdd vdd 0 {vdd}
vcc vccd 0 {vccd}

* CONTROLS
vpd pd 0 0
vpdb pd_b 0 {vdd}
vboost boost 0 0
vboostb boost_b 0 {vdd}

* REFERENCE
* 10 uA sunk through a kit nfet mirror on vccd, as on the die
iref vccd nref 10u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.5 as=2.5 pd=12 ps=12
xnsink isink nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.5 as=2.5 pd=12 ps=12
cline ibias 0 10p
* the replicas are judged against the sink's own current, which its drain voltage moves
vsense ibias isink 0

xdut vdd 0 ibias pd pd_b boost boost_b vbn vbp vbpc babt_bias

* REPLICAS
* drains held at mid-supply, where the core's tail and sink sit
xrepp dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=10 as=10 pd=48 ps=48
vdp dp 0 0.9
xrepn dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=25 as=25 pd=110 ps=110
vdn dn 0 0.9

.control
op
let pfet_ua = i(vdp) * 1e6
let nfet_ua = -i(vdn) * 1e6
let ref_ua = i(vsense) * 1e6
let bias_error_pct = 100 * max(abs(pfet_ua / ref_ua - 1), abs(nfet_ua / ref_ua - 1))
print ref_ua
print pfet_ua
print nfet_ua
print bias_error_pct
.endc
.end
