* typical corner for the design testbenches (tt, 1.2 V, 27 C)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=1.0
.temp 27
