* slow_cold_fast_passives corner for the design testbenches (ss, 1.08 V, -40 C, passives bcs)
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.param vdd=1.08 vref=1.0
.temp -40
