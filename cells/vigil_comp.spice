* VIGIL-COMP top level, hand-written above the xschem leaves

.subckt vigil_comp INP INN VCM CLK CLK_CAL OUTP OUTN CAL TRIM_S TRIM_M6 TRIM_M5 TRIM_M4 TRIM_M3
+ TRIM_M2 TRIM_M1 TRIM_M0 IREF VDDA VDDD VSSA

* The kit draws mismatch per instance in netlist order, so the core comes
* first and keeps its draws whatever follows it.

* preamp and latch
xcore shp shn dacp dacn CLK OUTP OUTN ib_pre ib_aux VDDA VSSA vigil_core

* level shifters
xshift INP INN VCM CAL shp shn ib_shift VDDA VSSA vigil_shift

* trim DAC
xdac TRIM_S TRIM_M6 TRIM_M5 TRIM_M4 TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 CAL dacp dacn ib_dac VDDA VSSA vigil_dac

* bias
xbias IREF ib_shift ib_pre ib_aux ib_dac VDDA VSSA vigil_bias

* controller clock gate
* The kit marks sg13g2_lgcp_1 dont_use, so it is placed here by hand and no
* flow times it. GATE is CAL, which the controller's reset sets, so an
* asynchronous reset reopens the gate and the reset synchroniser gets its edges.
xclkgate CLK_CAL CLK CAL VDDD VSSA sg13g2_lgcp_1

* estimated wire loads between the blocks
xwshp shp VSSA cparasitic C=15f
xwshn shn VSSA cparasitic C=15f
xwdacp dacp VSSA cparasitic C=20f
xwdacn dacn VSSA cparasitic C=20f
xwbias1 ib_pre VSSA cparasitic C=10f
xwbias2 ib_aux VSSA cparasitic C=10f
xwbias3 ib_dac VSSA cparasitic C=10f
xwbias4 ib_shift VSSA cparasitic C=10f
xwclkcal CLK_CAL VSSA cparasitic C=10f

.ends vigil_comp
