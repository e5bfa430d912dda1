* vigil_cal_cosim: the calibration controller rtl/vigil_cal.sv, compiled by
* Icarus (make rtl) and run inside ngspice by the XSPICE d_cosim model.
*
* Ports: CLK RST_N DEC are analog inputs, read with one threshold at vddd/2,
* so a slow or half-way input reads as 0 or 1, never as unknown.
* CAL TRIM_S TRIM_M6..TRIM_M0 DONE are ideal voltage outputs, 0 or vddd.
*
* Timing, all set here and none left at the XSPICE default of 1 ns:
*   input bridge delay 5 ps, d_cosim output delay 10 ps, output ramps
*   20 ps (0 to 100 %). The RTL has no delays of its own, so an output
*   reaches vddd/2 about 25 ps after the rising CLK edge crosses vddd/2.
*   This is no timing model of the synthesised logic: the flow times that.
*
* The d_cosim card itself is build/rtl/vigil_cal_dcosim.spice, written by
* make rtl with the absolute path of build/rtl/vigil_cal.vvp. ngspice 45
* expands neither $ROOT nor environment variables in a .model string, and it
* lower-cases the string, so the path must be absolute, made at build time,
* and free of capital letters (make rtl refuses a checkout path that has one).
*
* Limits of ngspice 45 with Icarus, as tried: one instance of this
* controller in a deck, and one transient run in an ngspice process. A second
* instance, a second tran, or a run after reset (alterparam) finds the Icarus
* engine already used ("This VVP simulation has already run"): the outputs
* stay at 0 with only a warning, or ngspice hangs. A missing .vvp can hang
* ngspice too, so run such decks under a time limit.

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
