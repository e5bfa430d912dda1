* vigil_dac transfer and settling, slow devices hot (ss, 1.08 V, 85 C)

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.param vdd=1.08
.temp 85

.include dac_bench.sp
.include dac_checks.sp

.end
