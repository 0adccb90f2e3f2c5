* The kit's sky130_ef_io__analog_esd_pad gives its diodes area=5e13 and pj=1.02e8, which are square
* picometres and picometres. Under the kit's scale of 1 um ngspice takes them as square metres and
* leaks 13 mA at 0.6 V, so the bench uses this copy with the same ten diodes at 50 um2 and 102 um (0.37 pF).
.subckt babt_esd_pad P_CORE VSSA VSSD AMUXBUS_B AMUXBUS_A VDDIO_Q VDDIO VSWITCH VSSIO VDDA VCCD VCCHIB VSSIO_Q P_PAD
R0 P_PAD P_CORE sky130_fd_pr__res_generic_m5 w=253 l=0.1
D0 VSSIO P_CORE sky130_fd_pr__diode_pw2nd_11v0 pj=102 area=50
D1 VSSIO P_CORE sky130_fd_pr__diode_pw2nd_11v0 pj=102 area=50
D2 VSSIO P_CORE sky130_fd_pr__diode_pw2nd_11v0 pj=102 area=50
D3 VSSIO P_CORE sky130_fd_pr__diode_pw2nd_11v0 pj=102 area=50
D4 VSSIO P_CORE sky130_fd_pr__diode_pw2nd_11v0 pj=102 area=50
D5 P_CORE VDDIO sky130_fd_pr__diode_pd2nw_11v0 pj=102 area=50
D6 P_CORE VDDIO sky130_fd_pr__diode_pd2nw_11v0 pj=102 area=50
D7 P_CORE VDDIO sky130_fd_pr__diode_pd2nw_11v0 pj=102 area=50
D8 P_CORE VDDIO sky130_fd_pr__diode_pd2nw_11v0 pj=102 area=50
D9 P_CORE VDDIO sky130_fd_pr__diode_pd2nw_11v0 pj=102 area=50
.ends
