Impadine noise figure at 2.14 GHz from a 50 ohm source at 290 K

.include ../spice/lna.spice
.include ../spice/board.spice

* BOARD, SUPPLY AND REFERENCE
vsupply vdd_supply 0 {vdd}
xboard src rfin vdd_supply vdd vss_in vss_out lna_board
iref vdd_supply iref 100u
ven en_drive 0 {vdd}
ren en_drive en 1k

* SOURCE AND LOAD
* The source's noise temperature is set with dtemp in the control block, never with temp=, which ngspice
* offsets by the model's nominal temperature. The load is the next stage and makes no noise here.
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

noise v(rfout) vsource lin 1 2.14g 2.14g 1
setplot noise1
let factor = inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_2g14_db = 10 * log10(factor)
echo "nf_2g14_db = $&nf_2g14_db"

* DEVICE DENSITIES
* Extraction renumbers R_bias, so impadine.noiseshare finds it in this record by its kind.
set filetype=ascii
write noise_vectors.raw
.endc
.end
