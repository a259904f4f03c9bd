Impadine HBM zaps of 2 kV at rfin against vdd, vss_in and vss_out in both polarities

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
r_tie_rfout rfout 0 1e9
r_tie_iref iref 0 1e9
r_tie_en en 0 1e9

* HBM TESTER
* 2 kV through 1.5 kohm is 1.33 A at the peak. The current rises with a 2 ns time constant (4.4 ns from 10
* to 90%) and decays with 150 ns. polarity is 1 for current into rfin, -1 out of it.
.param polarity=1 hbm_peak=1.33
ihbm 0 rfin exp(0 {polarity*hbm_peak/0.99326} 1n 2n 11n 150n)

* DEVICE UNDER TEST
xlna rfin rfout iref en vdd vss_in vss_out lna

* Gear integration, because the trapezoidal rule stopped with 'timestep too small' on a diode's inner node
* when the diodes were four times larger.
.options method=gear

* Every node voltage of each zap goes to hbm_<zap>.raw, where the post script reads every MOS oxide and
* pad diode of the netlist as run. Each zap runs 300 ns, because M1's gate to drain peaked only at 94 ns in
* the negative zap against vdd at slow_cold (10.57 V, 10.54 V at 60 ns). 600 ns gave the same figures at
* every corner.
.control
set num_threads=1
set filetype=binary
foreach reference vdd vss_in vss_out
  foreach sign 1 -1
    alterparam tie_vdd = 1e9
    alterparam tie_vss_in = 1e9
    alterparam tie_vss_out = 1e9
    alterparam tie_$reference = 1e-3
    alterparam polarity = $sign
    reset
    tran 0.1n 300n 0 0.1n
    if $sign > 0
      set zap = positive_$reference
    else
      set zap = negative_$reference
    end
    write hbm_{$zap}.raw
    let vpad_peak = vecmax(abs(v(rfin) - v($reference)))
    let grounds_peak = vecmax(abs(v(vdd) - v(vss_in)))
    echo "vpad_$zap = $&vpad_peak"
    echo "vdd_vss_in_$zap = $&grounds_peak"
    destroy all
  end
end
.endc
.end
