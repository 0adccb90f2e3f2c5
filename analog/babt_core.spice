.include babt_buffer.spice
.include babt_trimdac.spice

.subckt babt_core vdd vss inp fb out vbn vbp vbpc pd t0 t1 t2 t3 t4 t_b0 t_b1 t_b2 t_b3 t_b4
xbuf vdd vss inp fb out ia ib vbn vbp pd babt_buffer
xdac vdd vss t0 t1 t2 t3 t4 t_b0 t_b1 t_b2 t_b3 t_b4 ia ib vbp vbpc pd babt_trimdac
.ends
