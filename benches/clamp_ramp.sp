Impadine pad ring clamp current on a supply ramp through the board's supply lead

.include lvclamp.spice

* SUPPLY RAMP
* From 0 V to the corner's vdd in t_ramp, through the 1 nH and 0.5 ohm lead of every bench.
.param t_ramp=5u
.csparam t_ramp={t_ramp}
vsupply vdd_supply 0 pwl(0 0 {t_ramp} {vdd})
l_vdd vdd_supply vdd_loss 1n
r_vdd vdd_loss vdd 0.5

* CLAMP
xclamp vdd clamp_ogc 0 lvclamp
r_clamp_ogc clamp_ogc 0 1e9

.control
set num_threads=1
let t_stop = 4 * t_ramp
tran 1n $&t_stop
let i_clamp = -i(vsupply)
let i_peak_ma = vecmax(i_clamp) * 1e3
echo "i_peak_ma = $&i_peak_ma"
.endc
.end
