* fast_hot_low_vdd corner for the design testbenches (ff, 1.08 V, 85 C, passives bcs)
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.param vdd=1.08 vref=1.0
.temp 85
