* slow_cold_trough corner for the design testbenches (ss, 1.06 V, -40 C, passives wcs)
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.param vdd=1.06 vref=1.0
.temp -40
