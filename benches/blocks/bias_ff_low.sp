* vigil_bias output currents and output resistance, fast devices at low supply (ff, 1.08 V, 85 C)

.lib cornerMOSlv.lib mos_ff
.param vdd=1.08
.temp 85

.include bias_bench.sp
.include bias_checks.sp

.end
