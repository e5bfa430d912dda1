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

* sources through 2 kohm, each differential level held still for three cycles:
* 0, +1.17 mV, -1.17 mV, +0.3 V, -0.3 V, +0.6 V, -0.6 V (pins between 0 and 0.6 V).
* A level changes at a falling clock edge, as in the other benches, and
* kickback.py reads the last two cycles of each.
vsrcp srcp 0 pwl(0 0.3 27.5n 0.3 27.55n 0.300585 42.5n 0.300585 42.55n 0.299415
+ 57.5n 0.299415 57.55n 0.45 72.5n 0.45 72.55n 0.15 87.5n 0.15 87.55n 0.6 102.5n 0.6 102.55n 0)
vsrcn srcn 0 pwl(0 0.3 27.5n 0.3 27.55n 0.299415 42.5n 0.299415 42.55n 0.300585
+ 57.5n 0.300585 57.55n 0.15 72.5n 0.15 72.55n 0.45 87.5n 0.45 87.55n 0 102.5n 0 102.55n 0.6)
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
tran 20p 117.5n
wrdata kickback.txt v(inp) v(inn) v(srcp) v(srcn) v(xdut.shp) v(xdut.shn) v(xdut.xcore.prep) v(xdut.xcore.pren)
.endc
.end
