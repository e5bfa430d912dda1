* vigil_dac transfer and settling, fast devices with high-resistance passives (ff, wcs, 1.32 V, 85 C)

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.param vdd=1.32
.temp 85

.include dac_bench.sp
.include dac_checks.sp

.end
