Impadine S-parameter curves from 1 to 4 GHz for the datasheet

.include ../spice/lna.spice
.include ../spice/board.spice

* BOARD, SUPPLY AND REFERENCE
vsupply vdd_supply 0 {vdd}
xboard src rfin vdd_supply vdd vss_in vss_out lna_board
iref vdd_supply iref 100u
ven en_drive 0 {vdd}
ren en_drive en 1k

* PORTS
vin src 0 dc 0 ac 0 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50

* DEVICE UNDER TEST
xlna rfin rfout iref en vdd vss_in vss_out lna

.control
set num_threads=1

* SWEEP
* 301 points at 10 MHz steps, so 2.14 GHz is point 114 and the curve can be checked against the sp bench.
sp lin 301 1g 4g
let s11_db = db(s_1_1)
let s21_db = db(s_2_1)
let s12_db = db(s_1_2)
let s22_db = db(s_2_2)
let s21_2g14_db = s21_db[114]
let s11_2g14_db = s11_db[114]
let curve_points = length(frequency)
echo "s21_2g14_db = $&s21_2g14_db"
echo "s11_2g14_db = $&s11_2g14_db"
echo "curve_points = $&curve_points"

* CURVES
set wr_singlescale
set wr_vecnames
wrdata curves_sp.dat s11_db s21_db s12_db s22_db
.endc
.end
