* vigil_dac transfer and settling, slow corner (ss, 1.08 V, -40 C)

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.param vdd=1.08
.temp -40

.include dac_bench.sp
.include dac_checks.sp

.end
