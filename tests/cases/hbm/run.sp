* HBM post-script case
.include kit/models.spice
.param corner_factor=1 process_mc_factor=1 MC_PR_SWITCH=0
.include cells.spice
.subckt top pad out vdd vss
xpad pad vdd vss 0 lna_padcap
xcore pad vdd vss core
xout vdd out vdd vss lna_outmatch
r_leak pad vss 1e9
.ends
.subckt clamp a b
XM_clamp a g b b sky130_fd_pr__nfet_01v8 w=7 l=0.18
r_gate g b 1e4
.ends
xlna pad out vdd vss top
xclamp vdd vss clamp
.control
tran 1n 2n
write hbm_$zap.raw
.endc
.end
