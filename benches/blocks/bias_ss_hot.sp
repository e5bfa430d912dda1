* vigil_bias output currents and output resistance, slow devices hot (ss, 1.08 V, 85 C)

.lib cornerMOSlv.lib mos_ss
.param vdd=1.08
.temp 85

.include bias_bench.sp
.include bias_checks.sp

.end
