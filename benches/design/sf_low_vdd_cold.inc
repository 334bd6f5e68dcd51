* sf_low_vdd_cold corner for the design testbenches (sf, 1.08 V, -40 C, passives typical)
.lib cornerMOSlv.lib mos_sf
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.08 vref=1.0
.temp -40
