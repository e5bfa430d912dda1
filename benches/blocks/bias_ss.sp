* vigil_bias output currents and output resistance, slow corner (ss, 1.08 V, -40 C)

.lib cornerMOSlv.lib mos_ss
.param vdd=1.08
.temp -40

.include bias_bench.sp
.include bias_checks.sp

.end
