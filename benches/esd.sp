Impadine HBM zaps of 2 kV at rfin and rfout against vdd, vss_in and vss_out in both polarities

.include ../spice/lna.spice

* PAD RING CLAMP
* The kit's own 1.8 V clamp from vdd to vss_out stands for the pad ring of the chip that places the IP. Its
* RC trigger holds it on for about 1 us, so it conducts through the whole zap.
.include lvclamp.spice
xring_clamp vdd ring_ogc vss_out lvclamp
r_ring_ogc ring_ogc 0 1e9

* PINS
* The pin zapped against is held at the bench's ground, and every other pin floats behind 1 Gohm.
.param tie_vdd=1e9 tie_vss_in=1e9 tie_vss_out=1e9
r_tie_vdd vdd 0 {tie_vdd}
r_tie_vss_in vss_in 0 {tie_vss_in}
r_tie_vss_out vss_out 0 {tie_vss_out}
r_tie_rfin rfin 0 1e9
r_tie_rfout rfout 0 1e9
r_tie_iref iref 0 1e9
r_tie_en en 0 1e9

* HBM TESTER
* 2 kV through 1.5 kohm is 1.33 A at the peak. The current rises with a 2 ns time constant (4.4 ns from 10
* to 90%) and decays with 150 ns. polarity is 1 for current into the pad, -1 out of it. at_rfout moves
* the zap from rfin to rfout, and the source left at zero is an open circuit.
.param polarity=1 hbm_peak=1.33 at_rfout=0
ihbm_rfin 0 rfin exp(0 {(1-at_rfout)*polarity*hbm_peak/0.99326} 1n 2n 11n 150n)
ihbm_rfout 0 rfout exp(0 {at_rfout*polarity*hbm_peak/0.99326} 1n 2n 11n 150n)

* DEVICE UNDER TEST
xlna rfin rfout iref en vdd vss_in vss_out lna

* Gear integration, because the trapezoidal rule stopped with 'timestep too small' on a diode's inner node
* when the diodes were four times larger.
.options method=gear

* Every node voltage of each zap goes to hbm_<zap>.raw, where the post script reads every MOS oxide and
* pad diode of the netlist as run. Each zap runs 300 ns, because M1's gate to drain peaked only at 94 ns in
* the negative zap against vdd at slow_cold (10.57 V, 10.54 V at 60 ns). 600 ns gave the same figures at
* every corner. The slowest rfout peak, gate to body of a core nfet in the positive zap against vdd, drifts
* from 0.686 V at 300 ns to 0.690 V at 900 ns (tt).
.control
set num_threads=1
set filetype=binary

* N+ DIODE SIDEWALL CHARGE
* ngspice 45 continues a diode's sidewall charge above fcs*php from the bottom junction's F1, so the kit's n+
* to p-well card (pb 0.729 V, php 0.2 V) steps by about 0.5 fC per stripe at 0.1 V forward. A pad that drifts
* slowly through that point has no solution there, and the transient stopped with 'timestep too small' on
* rfin in the positive zaps at rfout against vdd and vss_in. Every instance of that card therefore gets php
* and tphp scaled by the bottom's F1 over the sidewall's (1.1486), so that the two charges meet at every
* temperature. Its capacitance moves by under 0.05%, because mjsw is 0.0009. The instances are found by pb
* and php in the expanded listing, whatever the cells name them.
listing expand > listing.txt
set n_plus_cards = ( `grep ' pb=0[.]729 .* php=0[.]2 ' listing.txt | grep -o 'model [^ ]*' | cut -c7-` )
echo "n_plus_cards = $#n_plus_cards"

foreach at_rfout 0 1
  set pad = rfin
  if $at_rfout > 0
    set pad = rfout
  end
  foreach reference vdd vss_in vss_out
    foreach sign 1 -1
      alterparam tie_vdd = 1e9
      alterparam tie_vss_in = 1e9
      alterparam tie_vss_out = 1e9
      alterparam tie_$reference = 1e-3
      alterparam polarity = $sign
      alterparam at_rfout = $at_rfout
      reset
      foreach card $n_plus_cards
        altermod @{$card}[php] = 0.837332
        altermod @{$card}[tphp] = 0.00141129
      end
      tran 0.1n 300n 0 0.1n
      if $sign > 0
        set zap = positive_$reference
      else
        set zap = negative_$reference
      end
      if $at_rfout > 0
        set zap = rfout_$zap
      end
      write hbm_{$zap}.raw
      let vpad_peak = vecmax(abs(v($pad) - v($reference)))
      let grounds_peak = vecmax(abs(v(vdd) - v(vss_in)))
      echo "vpad_$zap = $&vpad_peak"
      echo "vdd_vss_in_$zap = $&grounds_peak"
      destroy all
    end
  end
end
.endc
.end
