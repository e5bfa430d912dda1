VIGIL-COMP kickback at the input pins through 2 kohm
* The sources stay still while the clock runs, so every movement at the pins
* comes from the comparator itself.

.include cells/vigil_comp.spice
.param period=5n

* device under test first, so that its mismatch draws match every other bench's
xdut inp inn vcm clk clk_cal outp outn cal trim_s trim_m trim_m trim_m trim_m trim_m trim_m trim_m iref vdda vddd 0 vigil_comp

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
vcm vcm 0 0.3

* still sources through 2 kohm, 0.6 mV apart so the latch decides the same way each cycle
vsrcp srcp 0 0.3003
vsrcn srcn 0 0.2997
rsrcp srcp inp 2k
rsrcn srcn inn 2k

vck ck 0 pulse(0 {vddd} {period} 50p 50p {period/2-50p} {period})
xckbuf clk ck vddd 0 sg13g2_buf_4

vcal cal 0 0
vts trim_s 0 0
vtm trim_m 0 0

xckinv ckn clk vddd 0 sg13g2_inv_1
xflopp decp decpn ckn outp vddd vddd 0 sg13g2_dfrbp_1
xflopn decn decnn ckn outn vddd vddd 0 sg13g2_dfrbp_1

.control
tran 20p 41n
wrdata kickback.txt v(inp) v(inn) v(clk) v(xdut.shp) v(xdut.shn) v(xdut.xcore.prep) v(xdut.xcore.pren)
.endc
.end
