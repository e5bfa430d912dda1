* vigil_dac transfer and settling, fast corner (ff, 1.32 V, 85 C)

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.param vdd=1.32
.temp 85

.include dac_bench.sp
.include dac_checks.sp

.end
