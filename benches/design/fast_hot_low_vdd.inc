* fast_hot_low_vdd corner for the design testbenches (ff, 1.08 V, 85 C, passives bcs)
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.param vdd=1.08 vref=1.0
.temp 85
