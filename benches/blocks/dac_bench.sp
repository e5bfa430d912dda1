* vigil_dac bench circuit, shared by the dac_*.sp decks

.include ../../build/netlist/vigil_dac.spice

VDD vdda 0 {vdd}
IREF vdda ib 2.5u

* code source
* CODE carries the 8-bit code as a voltage, TRIM_S in bit 7. The DC value is
* set by the checks. The transient steps +0, +127, +63, +64, -64 are 100 ns
* apart. Each bit gets a 50 ps edge from its RC.
.func bit(n, w) = floor((n + 0.01) / w) - 2 * floor((n + 0.01) / (2 * w))
VCODE code 0 dc 0 pwl(0 128 10n 128 10.02n 255 110n 255 110.02n 191 210n 191 210.02n 192 310n 192 310.02n 64)
BS sd 0 V = {vdd} * bit(V(code), 128)
B6 m6d 0 V = {vdd} * bit(V(code), 64)
B5 m5d 0 V = {vdd} * bit(V(code), 32)
B4 m4d 0 V = {vdd} * bit(V(code), 16)
B3 m3d 0 V = {vdd} * bit(V(code), 8)
B2 m2d 0 V = {vdd} * bit(V(code), 4)
B1 m1d 0 V = {vdd} * bit(V(code), 2)
B0 m0d 0 V = {vdd} * bit(V(code), 1)
RS sd s 1k
R6 m6d m6 1k
R5 m5d m5 1k
R4 m4d m4 1k
R3 m3d m3 1k
R2 m2d m2 1k
R1 m1d m1 1k
R0 m0d m0 1k
CS s 0 50f
C6 m6 0 50f
C5 m5 0 50f
C4 m4 0 50f
C3 m3 0 50f
C2 m2 0 50f
C1 m1 0 50f
C0 m0 0 50f

* CALSEL is the CAL level as 0 or 1
VCALSEL calsel 0 dc 1
BCAL cal 0 V = {vdd} * V(calsel)

XDAC s m6 m5 m4 m3 m2 m1 m0 cal dacp dacn ib vdda 0 vigil_dac

* auxiliary pair gates in the preamp
CLP dacp 0 100f
CLN dacn 0 100f

.option method=gear reltol=1e-4
