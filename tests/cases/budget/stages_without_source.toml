[[stage]]
name = "band_filter"
loss_db = 2.0

[[stage]]
name = "mixer"
gain_db = 10.0
nf_db = 12.0
iip3_dbm = 5.0
source = "test case"

[target.nf_db]
value = 9.0
source = "test case"

[target.iip3_dbm]
value = -16.9
source = "test case"
