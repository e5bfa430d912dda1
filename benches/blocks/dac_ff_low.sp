* vigil_dac transfer and settling, fast devices at low supply (ff, 1.08 V, 85 C)

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.param vdd=1.08
.temp 85

.include dac_bench.sp
.include dac_checks.sp

.end
