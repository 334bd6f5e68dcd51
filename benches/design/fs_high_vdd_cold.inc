* fs_high_vdd_cold corner for the design testbenches (fs, 1.32 V, -40 C, passives typical)
.lib cornerMOSlv.lib mos_fs
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.32 vref=1.0
.temp -40
