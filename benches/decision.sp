VIGIL-COMP decision time at 0.6 mV overdrive about the trip point
* benches/decision.py first finds the trip point vtrip with vod=0 and two
* evaluations, then alternates the input by +/-vod about it every cycle, so
* every evaluation flips OUTP and OUTN and each rising CLK edge gives one delay.

.include header.spice
.include cells.spice
.include cells/vigil_comp.spice
.param vtrip=0
.param vod=0.6m
.param cycles=12
.param tmax=20p
.param period=5n
.csparam stop={(cycles + 0.6) * period}
.csparam tmax={tmax}

* device under test first, so that its mismatch draws match every other bench's
xdut inp inn vcm clk clk_cal outp outn cal trim_s trim_m trim_m trim_m trim_m trim_m trim_m trim_m
+ iref vdda vddd 0 vigil_comp

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}
iref vdda iref 10u
vcm vcm 0 0.3

* inputs through 2 kohm, changing at the falling CLK edge
vsrcp srcp 0 pulse({0.3+(vtrip-vod)/2} {0.3+(vtrip+vod)/2} {period/2} 50p 50p {period-50p} {2*period})
vsrcn srcn 0 pulse({0.3-(vtrip-vod)/2} {0.3-(vtrip+vod)/2} {period/2} 50p 50p {period-50p} {2*period})
rsrcp srcp inp 2k
rsrcn srcn inn 2k

* clock through a kit buffer
vck ck 0 pulse(0 {vddd} {period} 50p 50p {period/2-50p} {period})
xckbuf clk ck vbench 0 sg13g2_buf_4

* calibrated state, code 0
vcal cal 0 0
vts trim_s 0 0
vtm trim_m 0 0

* flop loads, clocked on the falling edge
xckinv ckn clk vbench 0 sg13g2_inv_1
xflopp decp decpn ckn outp vbench vbench 0 sg13g2_dfrbp_1
xflopn decn decnn ckn outn vbench vbench 0 sg13g2_dfrbp_1

.control
tran 20p $&stop 0 $&tmax
wrdata decision.txt v(clk) v(outp) v(outn) v(inp) v(inn)
.endc
.end
