* vigil_bias output currents and output resistance, typical corner

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 27

.include bias_bench.sp
.include bias_checks.sp

.end
