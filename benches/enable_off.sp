Impadine S-parameters at 2.14 GHz and supply current with the enable held low

.include ../spice/lna.spice
.include ../spice/board.spice

* BOARD, SUPPLY AND REFERENCE
vsupply vdd_supply 0 {vdd}
xboard src rfin vdd_supply vdd vss_in vss_out lna_board
iref vdd_supply iref 100u
ven en_drive 0 0
ren en_drive en 1k

* PORTS
vin src 0 dc 0 ac 0 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50

* DEVICE UNDER TEST
xlna rfin rfout iref en vdd vss_in vss_out lna

* TRANSIENT
.tran 1n 200n 0 1n

.control
set num_threads=1

* S-PARAMETERS
sp lin 1 2.14g 2.14g
let s11_db = db(s_1_1)
let s21_db = db(s_2_1)
let s12_db = db(s_1_2)
let s22_db = db(s_2_2)
echo "s11_db = $&s11_db"
echo "s21_db = $&s21_db"
echo "s12_db = $&s12_db"
echo "s22_db = $&s22_db"

* SUPPLY CURRENT
* Taken from a transient, because ngspice silently replaces a failed operating point with a transient one.
save i(vsupply)
run
let idd = -i(vsupply)
meas tran idd_off avg idd from=100n to=200n
let idd_off_ua = idd_off * 1e6
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
