* fast_hot corner for the design testbenches (ff, 1.32 V, 85 C, passives bcs)
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.param vdd=1.32 vref=1.0
.temp 85
