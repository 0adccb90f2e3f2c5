.subckt babt_mux8 ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 en0 en1 en2 en3 en4 en5 en6 en7 bus vss

* CHANNEL SWITCHES
* nfet_01v8_lvt alone, 1.3 kohm at 0.75 V at fs and -40 C, where it is weakest. A pfet beside it would
* add little there, and with VDD absent its drain junction into a well at 0 V would join live nodes.
xn0 ch0 en0 bus vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn1 ch1 en1 bus vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2 ch2 en2 bus vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3 ch3 en3 bus vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn4 ch4 en4 bus vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn5 ch5 en5 bus vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn6 ch6 en6 bus vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn7 ch7 en7 bus vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends
