* slow_hot
.param MC_MM_SWITCH=0
.option seed=1
.temp 85
.param vdd=1.7
.param pad_scale=1.15
