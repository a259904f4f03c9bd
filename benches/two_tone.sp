Impadine whole-circuit transient with two equal tones at 2.13 and 2.15 GHz

.include ../spice/lna.spice
.include ../spice/board.spice

* BOARD, SUPPLY AND REFERENCE
vsupply vdd_supply 0 {vdd}
xboard src rfin vdd_supply vdd vss_in vss_out lna_board
iref vdd_supply iref 100u
ven en_drive 0 {vdd}
ren en_drive en 1k

* SOURCE AND LOAD
* Two sources in series behind one 50 ohm. Each tone's open-circuit amplitude gives p_dbm of available
* power (10 mV at -36 dBm). A scale of 0 turns both tones off for the run that checks the pad's DC.
.subckt two_tone_source open p_dbm=-30 scale=1 f_low=2.13g f_high=2.15g
.param amplitude = {scale*sqrt(8*50*1e-3*pow(10, p_dbm/10))}
vlow open mid dc 0 sin(0 {amplitude} {f_low} 0 0 0)
vhigh mid 0 dc 0 sin(0 {amplitude} {f_high} 0 0 0)
.ends

.param p_tone_dbm=-30 tone_scale=1
xsource source_open two_tone_source p_dbm={p_tone_dbm} scale={tone_scale}
rsource source_open src 50
rload rfout 0 50

* DEVICE UNDER TEST
xlna rfin rfout iref en vdd vss_in vss_out lna

* TRANSIENT
* Both tones and both third-order products (2.11 and 2.17 GHz) repeat every 100 ns. The first common period
* starts after 10 ns of settling, and twotone.py reads the last. The step is set against 2.17 GHz, and
* periods and steps_per_cycle exist for the convergence runs. Their expressions hold no space, because
* signoff sim reads a value after '=' only up to the first space when it checks that --at reaches the deck.
.param periods=1 steps_per_cycle=64
.param t_step={1/(steps_per_cycle*2.17g)}
.param t_stop={10n+100n*periods}
.tran {t_step} {t_stop} 0 {t_step}

* At the default tolerances charge leaks onto the pad behind R_bias under drive. Its average then climbs
* about 0.1 mV every 100 ns and the IM3 products of the two sides part, so the tolerances are tightened.
* The leak still grows with the number of steps, to about 30 uV over the window at half the step and
* -25 dBm, which reltol=1e-5 removes at twice the run time.
.options reltol=1e-4 vntol=1e-8 chgtol=1e-18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(source_open) v(rfin)
run
wrdata two_tone.dat v(rfout) v(source_open) v(rfin)
.endc
.end
