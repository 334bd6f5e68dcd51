* fast_hot_slow_passives corner for the design testbenches (ff, 1.32 V, 85 C, passives wcs)
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.param vdd=1.32 vref=1.0
.temp 85
