* slow_hot corner for the design testbenches (ss, 1.08 V, 85 C, passives wcs)
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.param vdd=1.08 vref=1.0
.temp 85
