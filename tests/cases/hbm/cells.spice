* Core and pad networks of the HBM case
.subckt core g vdd vss
XM1 mid g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM2 vdd bias mid vss sky130_fd_pr__nfet_01v8 w=2
+ l=0.15
r_bias bias vdd 1e4
.ends

.subckt lna_padcap pad vdd vss sub
XD_down vss pad sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=163.6
XD_up pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=50.4 perim=165.04
C_wire pad vss 20f
.ends

.subckt lna_outmatch d out vdd vss
C_tap d out 1p
XD_down vss out sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=163.6
XD_up out vdd sky130_fd_pr__diode_pd2nw_05v5 area=50.4 perim=165.04
.ends
