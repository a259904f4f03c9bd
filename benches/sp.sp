Impadine S-parameters, stability and supply impedance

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

* PROBE ON THE CHIP SUPPLY
iprobe 0 vdd dc 0 ac 0

* COUPLING MARGIN
* Couplings between the chip's grounds beyond the estimates in the cells, open in every row. The recorded
* coupling runs set them with --at.
.param c_grounds_extra=1e-24 c_well_extra=1e-24 r_join=1e12
c_grounds_extra vss_in vss_out {c_grounds_extra}
c_well_extra vss_in vdd {c_well_extra}
r_join vss_in vss_out {r_join}

* GROUND COUPLING LIMIT
* The datasheet's largest coupling between the two ground bond wires. The grid below and the rows at the
* corners of the square of returns take k_ground at this value.
.param k_ground_limit=0.3
.csparam k_ground_limit={k_ground_limit}

* DEVICE UNDER TEST
xlna rfin rfout iref en vdd vss_in vss_out lna

.control
set num_threads=1

* BAND
sp lin 61 2.11g 2.17g
let s21 = db(s_2_1)
let s11 = db(s_1_1)
let s22 = db(s_2_2)
let s21_band_min_db = vecmin(s21)
let s11_band_max_db = vecmax(s11)
let s22_band_max_db = vecmax(s22)
let s21_2g11_db = s21[0]
let s21_2g14_db = s21[30]
let s21_2g17_db = s21[60]
echo "s21_band_min_db = $&s21_band_min_db"
echo "s11_band_max_db = $&s11_band_max_db"
echo "s22_band_max_db = $&s22_band_max_db"
echo "s21_2g14_db = $&s21_2g14_db"
echo "s21_2g11_db = $&s21_2g11_db"
echo "s21_2g17_db = $&s21_2g17_db"

* PEAK GAIN
sp lin 301 1.5g 3g
let gain = db(s_2_1)
let peak = vecmax(gain)
let index = 0
let peak_index = 0
while index < length(gain)
  if gain[index] >= peak
    let peak_index = index
  end
  let index = index + 1
end
let f_peak_ghz = frequency[peak_index] / 1e9
echo "f_peak_ghz = $&f_peak_ghz"

* STABILITY
* One sweep to 30 GHz serves both windows; its points up to 10 GHz are those of a sweep that ends there.
sp dec 100 10meg 30g
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * conj(s_1_1)) + mag(s_1_2 * s_2_1))
let mu_min_30g = vecmin(mu)
let f_mu_min_30g_ghz = vecmax((mu le mu_min_30g) * frequency) / 1e9
echo "mu_min_30g = $&mu_min_30g"
echo "f_mu_min_30g_ghz = $&f_mu_min_30g_ghz"
let up_to_10g = frequency le 10.001e9
let mu_min = vecmin(mu + 1e9 * (1 - up_to_10g))
let f_mu_min_ghz = vecmax((mu le mu_min) * up_to_10g * frequency) / 1e9
echo "mu_min = $&mu_min"
echo "f_mu_min_ghz = $&f_mu_min_ghz"
let margin = 1e9
let f_margin = 0
let index = 0
while index < length(mu)
  if frequency[index] >= 0.3e9
    if frequency[index] <= 6e9
      if mu[index] < margin
        let margin = mu[index]
        let f_margin = frequency[index]
      end
    end
  end
  let index = index + 1
end
let mu_margin = margin
let f_mu_margin_ghz = f_margin / 1e9
echo "mu_margin = $&mu_margin"
echo "f_mu_margin_ghz = $&f_mu_margin_ghz"

* SUPPLY IMPEDANCE
* Read below the band only, where the lead resonates with the decoupling; above it abs(Z) is the lead's own
* reactance, which only grows.
alter iprobe acmag = 1
ac dec 100 10meg 2.11g
let zvdd = mag(v(vdd))
let z_vdd_peak_ohm = vecmax(zvdd)
let index = 0
let f_z = 0
while index < length(zvdd)
  if zvdd[index] >= z_vdd_peak_ohm
    let f_z = frequency[index]
  end
  let index = index + 1
end
let f_z_vdd_peak_ghz = f_z / 1e9
echo "z_vdd_peak_ohm = $&z_vdd_peak_ohm"
echo "f_z_vdd_peak_ghz = $&f_z_vdd_peak_ghz"

* GROUND RETURN GRID
* The grid alters the returns and their coupling in place, so it runs after every other analysis. At 30 points a
* decade each case's lowest mu came within 0.003 of a sweep at 400 points a decade, and the grid's within 0.001.
* mu does not fall steadily with the coupling, so the grid takes both ends of its range.
set returns_nh = ( 0.1 0.2 0.3 0.5 0.75 )
set k_top = "$&k_ground_limit"
set mu_grid_min = 1e9
foreach k_case 0 $k_top
 foreach l_in $returns_nh
  foreach l_out $returns_nh
    let l_in_h = $l_in * 1e-9
    let l_out_h = $l_out * 1e-9
    alter l.xboard.l_vss_in inductance = $&l_in_h
    alter l.xboard.l_vss_out inductance = $&l_out_h
    alter k.xboard.k_ground coefficient = $k_case
    sp dec 30 10meg 30g
    let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
    let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * conj(s_1_1)) + mag(s_1_2 * s_2_1))
    let case_min = vecmin(mu)
    if case_min < $mu_grid_min
      let case_f_ghz = vecmax((mu le case_min) * frequency) / 1e9
      set mu_grid_min = "$&case_min"
      set mu_grid_l_in = "$l_in"
      set mu_grid_l_out = "$l_out"
      set f_mu_grid_ghz = "$&case_f_ghz"
      set mu_grid_k = "$k_case"
    end
    destroy
  end
 end
end
echo "mu_grid_min = $mu_grid_min"
echo "f_mu_grid_ghz = $f_mu_grid_ghz"
echo "l_grid_in_nh = $mu_grid_l_in"
echo "l_grid_out_nh = $mu_grid_l_out"
echo "k_grid = $mu_grid_k"
.endc
.end
