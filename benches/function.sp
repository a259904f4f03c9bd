Impadine whole-circuit transient with a -30 dBm tone at 2.14 GHz

.include ../spice/lna.spice
.include ../spice/board.spice

* BOARD, SUPPLY AND REFERENCE
vsupply vdd_supply 0 {vdd}
xboard src rfin vdd_supply vdd vss_in vss_out lna_board
iref vdd_supply iref 100u
ven en_drive 0 {vdd}
ren en_drive en 1k

* SOURCE AND LOAD
* Open-circuit amplitude for the available power into 50 ohm (20 mV at -30 dBm).
.param p_available_dbm=-30
.param source_amplitude = {sqrt(8*50*1e-3*pow(10, p_available_dbm/10))}
.param f_tone=2.14g
vsource source_open 0 dc 0 sin(0 {source_amplitude} {f_tone} 0 0 0)
rsource source_open src 50
rload rfout 0 50

* DEVICE UNDER TEST
xlna rfin rfout iref en vdd vss_in vss_out lna

* TRANSIENT
* The operating point is solved with en high and the tone at zero, so the run starts from the bias that iref
* sets through the mirror, the replica and R_bias. The tone then starts at zero phase. The input network and
* the output tank settle within 3 ns at every corner, and tone.py reads the whole cycles after 10 ns.
.param t_step = {1/(64*f_tone)}
.tran {t_step} 30n 0 {t_step}

* At the default tolerances charge leaks onto the pad behind R_bias under drive, and its average climbs
* about 0.1 mV every 100 ns, so the tolerances are tightened.
.options reltol=1e-4 vntol=1e-8 chgtol=1e-18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(source_open)
run
wrdata tone.dat v(rfout) v(source_open)
.endc
.end
