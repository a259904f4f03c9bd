Noise-bench source and formula on a matched attenuator at the corner temperature

* MATCHED T ATTENUATOR
.param att_db=6
.param att_k={10**(att_db/20)}
.param r_series={50*(att_k-1)/(att_k+1)}
.param r_shunt={100*att_k/(att_k*att_k-1)}
r_in src mid {r_series}
r_mid mid 0 {r_shunt}
r_out mid out {r_series}

* SOURCE AND LOAD, AS IN THE NOISE BENCH
vsource source_open 0 dc 0 ac 1
rsource source_open src 50
rload out 0 50 noisy=0

.control
set num_threads=1
op
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = $&source_dtemp

noise v(out) vsource lin 1 2.14g 2.14g
setplot noise1
let factor = inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let check_nf_db = 10 * log10(factor)

* EXPECTED FIGURE
let kelvin = @r_mid[temp] + 273.15
let att_k = (50 + @r_in[resistance]) / (50 - @r_in[resistance])
let loss = att_k^2
let expected_nf_db = 10 * log10(1 + (loss - 1) * kelvin / 290)
let check_error_db = abs(check_nf_db - expected_nf_db)
echo "check_nf_db = $&check_nf_db"
echo "expected_nf_db = $&expected_nf_db"
echo "check_error_db = $&check_error_db"
.endc
.end
