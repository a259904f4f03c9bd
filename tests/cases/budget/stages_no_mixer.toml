[[stage]]
name = "band_filter"
loss_db = 2.0
source = "test case"

[target.nf_db]
value = 9.0
source = "test case"

[target.iip3_dbm]
value = -16.9
source = "test case"
