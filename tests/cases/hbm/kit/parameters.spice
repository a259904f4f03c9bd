* Stand-in for the kit's corner parameters
.param sw_psd_nw_cj = {1e-3+corner_factor*0.25e-3} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
