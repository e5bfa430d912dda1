* vigil_cal under d_cosim (Icarus), with bridges to the analog nets
*
* Every XSPICE delay is set here because the 1 ns defaults would eat a fifth
* of the clock period. The input bridge has a single threshold at vddd/2, so a
* slow edge reads as 0 or 1 and never as unknown. ngspice 45 runs one Icarus
* engine a process: one instance a deck and one transient a run.

.subckt vigil_cal_cosim CLK RST_N DEC CAL TRIM_S TRIM_M6 TRIM_M5 TRIM_M4
+ TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 DONE vddd=1.2

aadc [CLK RST_N DEC] [clk_d rst_n_d dec_d] vigil_cal_adc
.model vigil_cal_adc adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=5p fall_delay=5p

* Port order follows the module: inputs clk rst_n dec, then outputs cal
* trim_sign trim_mag[6:0] (most significant bit first) done.
acal [clk_d rst_n_d dec_d]
+ [cal_d trim_s_d trim_m6_d trim_m5_d trim_m4_d trim_m3_d trim_m2_d trim_m1_d
+  trim_m0_d done_d] vigil_cal_dcosim
.include ../build/rtl/vigil_cal_dcosim.spice

adac [cal_d trim_s_d trim_m6_d trim_m5_d trim_m4_d trim_m3_d trim_m2_d
+ trim_m1_d trim_m0_d done_d]
+ [CAL TRIM_S TRIM_M6 TRIM_M5 TRIM_M4 TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 DONE]
+ vigil_cal_dac
.model vigil_cal_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=20p t_fall=20p

.ends vigil_cal_cosim
