Impadine supply current with the enable low and high, and its settling after the enable edge

.include ../spice/lna.spice
.include ../spice/board.spice

* BIAS TIME CONSTANT
* R_bias (res_high_po, 0.35 by 160 um, 0.326 um wide after the kit's width bias, plus one 720 ohm head)
* charges the board DC block and about 0.4 pF of pad and M1 gate. The estimate follows the res corner
* through the kit's sheet parameter. The factor of 1.2 covers the resistor's temperature coefficient at
* 85 C and the drawn R_bias, four segments that the extraction gives as 180 kohm at typical against
* 156 kohm for one 160 um resistor. It gives 4.3 us at typical.
.param r_bias_est = {sw_sky130_fd_pr__res_high_po_rs*160.25/0.326 + 720}
.param tau_bias = {1.2*r_bias_est*(c_block + 0.4p)}
.param t_edge = 200n
.param t_stop = {t_edge + 10*tau_bias}

* BOARD, SUPPLY AND REFERENCE
vsupply vdd_supply 0 {vdd}
xboard src rfin vdd_supply vdd vss_in vss_out lna_board
iref vdd_supply iref 100u
ven en_drive 0 pulse(0 {vdd} {t_edge} 1n 1n 1 2)
ren en_drive en 1k

* PORTS
rsource src 0 50
rload rfout 0 50

* DEVICE UNDER TEST
xlna rfin rfout iref en vdd vss_in vss_out lna

* TRANSIENT
.tran 10n {t_stop} 0 20n

.control
set num_threads=1
save i(vsupply)
run

* WINDOWS
let t_edge = 200n
let t_end = time[length(time) - 1]
let tau = (t_end - t_edge) / 10
let late_start = t_end - tau

* CURRENT
let idd = -i(vsupply)
meas tran idd_off avg idd from=100n to=$&t_edge
meas tran idd_late avg idd from=$&late_start to=$&t_end
let idd_off_ua = idd_off * 1e6
let idd_ma = idd_late * 1e3
echo "idd_off_ua = $&idd_off_ua"
echo "idd_ma = $&idd_ma"

* SETTLING
let error = abs(idd - idd_late) / idd_late
meas tran settle_at when error=0.01 cross=last
let settle_us = (settle_at - t_edge) * 1e6
echo "settle_us = $&settle_us"
if settle_at > late_start
  echo "Error: the supply current is still more than 1% from its final value in the last time constant"
end
.endc
.end
