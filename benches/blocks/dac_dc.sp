* vigil_dac transfer and settling, typical corner

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.include dac_bench.sp
.include dac_checks.sp

.end
