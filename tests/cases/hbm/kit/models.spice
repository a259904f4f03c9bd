* Stand-in for the kit's combined models
.include parameters.spice
.param
+ sw_func_psd_nw_cj = {sw_psd_nw_cj/1e-3}

.subckt sky130_fd_pr__diode_pw2nd_05v5 a c mult=1
+ area=1 perim=1
.param rs_int = {981*1e-12}
Dsky130_fd_pr__diode_pw2nd_05v5 a c ndiode area = {area} pj = {perim}
.model ndiode d
+ level = 3
+ rs = {rs_int}
+ bv = {11/1.0}
+ ibv = 0.00106
.ends sky130_fd_pr__diode_pw2nd_05v5

.subckt sky130_fd_pr__diode_pd2nw_05v5 a c mult=1
+ area=1 perim=1
Dsky130_fd_pr__diode_pd2nw_05v5 a c pdiode area = {area} pj = {perim}
.model pdiode d
+ level = 3
+ bv = {12.5/sw_func_psd_nw_cj}
+ ibv = 0.00106
.ends sky130_fd_pr__diode_pd2nw_05v5
