VIGIL-COMP decision time at 0.6 mV overdrive
* The input alternates +/-0.6 mV about the trip point each cycle, so every
* evaluation flips OUTP and each rising CLK edge gives one delay.

.include cells/vigil_comp.spice
.param vod=0.6m period=5n

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
vcm vcm 0 0.3

* inputs through 2 kohm, changing at the falling CLK edge
vsrcp srcp 0 pulse({0.3-vod/2} {0.3+vod/2} {period/2} 50p 50p {period-50p} {2*period})
vsrcn srcn 0 pulse({0.3+vod/2} {0.3-vod/2} {period/2} 50p 50p {period-50p} {2*period})
rsrcp srcp inp 2k
rsrcn srcn inn 2k

* clock through a kit buffer
vck ck 0 pulse(0 {vddd} {period} 50p 50p {period/2-50p} {period})
xckbuf clk ck vddd 0 sg13g2_buf_4

* calibrated state, code 0
vcal cal 0 0
vts trim_s 0 0
vtm trim_m 0 0

xdut inp inn vcm clk outp outn cal trim_s trim_m trim_m trim_m trim_m trim_m trim_m trim_m iref vdda 0 vigil_comp

* flop loads, clocked on the falling edge
xckinv ckn clk vddd 0 sg13g2_inv_1
xflopp decp decpn ckn outp vddd vddd 0 sg13g2_dfrbp_1
xflopn decn decnn ckn outn vddd vddd 0 sg13g2_dfrbp_1

.control
tran 20p 63n
wrdata decision.txt v(clk) v(outp) v(inp) v(inn)
.endc
.end
