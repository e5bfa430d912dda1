* vigil_dac transfer and settling, slow devices with low-resistance passives (ss, bcs, 1.08 V, -40 C)

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.param vdd=1.08
.temp -40

.include dac_bench.sp
.include dac_checks.sp

.end
