* vigil_bias output currents and output resistance, fast corner (ff, 1.32 V, 85 C)

.lib cornerMOSlv.lib mos_ff
.param vdd=1.32
.temp 85

.include bias_bench.sp
.include bias_checks.sp

.end
