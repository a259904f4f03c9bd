Gate-resistance estimate of 40 fingers of 2 um, no strap

.param corner_factor=1 process_mc_factor=1 mismatch_factor=1 MC_PR_SWITCH=0 MC_MM_SWITCH=0
.include {parameters}
.include {lna}

vtest a 0 1
xgate a 0 lna_gate_resistance fingers=40 finger_w=2 gate_l=0.15 strap=0

.control
set num_threads=1
op
let resistance = -1 / i(vtest)
echo "resistance = $&resistance"
.endc
.end
