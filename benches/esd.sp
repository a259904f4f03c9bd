Impadine HBM zaps of 2 kV at rfin against vdd, vss_in and vss_out in both polarities

.include ../spice/lna.spice

* PAD RING CLAMP
* The vdd to ground clamp belongs to the pad ring of the chip that places the IP, not to the IP. It stands
* here as what the IP needs of it: no current below its holding voltage, then its on-resistance, and a body
* diode the other way. The holding voltage sits above the 1.9 V supply, so the clamp can't latch. Its knee
* is a diode of emission coefficient 0.1, which adds 0.09 V at 1.33 A. Both diodes are held at 27 C, so
* that the clamp is the same at every corner; the knee's saturation current would otherwise grow by 1e32
* at 85 C and short vdd to vss_out.
.param clamp_hold=2.0 clamp_on_ohm=1.0
.subckt ring_clamp vdd vss
d_on vdd knee clamp_knee temp=27
v_hold knee hold dc {clamp_hold}
r_on hold vss {clamp_on_ohm}
d_body vss vdd clamp_body temp=27
.model clamp_knee d(is=1e-15 n=0.1)
.model clamp_body d(is=1e-15 n=1 rs={clamp_on_ohm})
.ends
xring_clamp vdd vss_out ring_clamp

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

* The gate and source of M1 are read behind the gate-resistance estimate and at the top of Ls. The peaks
* follow the current's peak near 11 ns, and a 300 ns run at slow_cold gave the same peaks to 1 mV.
.control
set num_threads=1
let worst_vgs = 0
foreach reference vdd vss_in vss_out
  foreach sign 1 -1
    alterparam tie_vdd = 1e9
    alterparam tie_vss_in = 1e9
    alterparam tie_vss_out = 1e9
    alterparam tie_$reference = 1e-3
    alterparam polarity = $sign
    reset
    tran 0.1n 60n 0 0.1n
    let vgs = abs(v(xlna.xamp.g) - v(xlna.xamp.s))
    let vds = abs(v(xlna.xamp.d) - v(xlna.xamp.xcore.d1))
    let vgs_peak = vecmax(vgs)
    let vds_peak = vecmax(vds)
    let vpad_peak = vecmax(abs(v(rfin) - v($reference)))
    if $sign > 0
      set zap = positive_$reference
    else
      set zap = negative_$reference
    end
    echo "vgs_$zap = $&vgs_peak"
    echo "vds2_$zap = $&vds_peak"
    echo "vpad_$zap = $&vpad_peak"
    if vgs_peak > worst_vgs
      let worst_vgs = vgs_peak
    end
    destroy all
  end
end
echo "vgs_worst = $&worst_vgs"
.endc
.end
