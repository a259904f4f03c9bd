Impadine noise figure curve from 1.8 to 2.5 GHz for the datasheet, 50 ohm source at 290 K

.include ../spice/lna.spice
.include ../spice/board.spice

* BOARD, SUPPLY AND REFERENCE
vsupply vdd_supply 0 {vdd}
xboard src rfin vdd_supply vdd vss_in vss_out lna_board
iref vdd_supply iref 100u
ven en_drive 0 {vdd}
ren en_drive en 1k

* SOURCE AND LOAD
* As in the noise bench, the source's noise temperature is set with dtemp and the load is noiseless.
vsource source_open 0 dc 0 ac 1
rsource source_open src 50
rload rfout 0 50 noisy=0

* DEVICE UNDER TEST
xlna rfin rfout iref en vdd vss_in vss_out lna

.control
set num_threads=1
op
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = $&source_dtemp

* SWEEP
* 71 points at 10 MHz steps, so 2.14 GHz is point 34 and the curve can be checked against the noise bench.
noise v(rfout) vsource lin 71 1.8g 2.5g 1
setplot noise1
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_2g14_db = nf_db[34]
let curve_points = length(frequency)
echo "nf_2g14_db = $&nf_2g14_db"
echo "curve_points = $&curve_points"

* CURVES
set wr_singlescale
set wr_vecnames
wrdata curves_noise.dat nf_db
.endc
.end
