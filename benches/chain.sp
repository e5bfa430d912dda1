VIGIL-COMP chain: power-up, calibration by vigil_cal under d_cosim, decisions
* Run from a folder that holds the corner's header.spice and cells.spice
* (benches/chain.py sets that up). With powerup=1 the supplies ramp from zero
* and CLK stays still for 12 us while the bias settles. With powerup=0 the run
* starts from the operating point with reset held, and the clock starts after
* 0.1 us.

.include header.spice
.include cells.spice
.include cells/vigil_comp.spice
.include cells/vigil_cal_cosim.spice
.include benches/chain_stimulus.spice

.param powerup=1
.param period=5n edge=50p ramp=100n
.param clock_start={ternary_fcn(powerup, 12u, 0.1u)}
.param supply_start={ternary_fcn(powerup, 0, 1)}
.param reset_assert={ternary_fcn(powerup, ramp, 1n)}
.param release={clock_start + 2 * period + period / 4}
.param stimulus_start={clock_start + 164 * period}
.param stimulus_delay={stimulus_start - period}
.param stop={stimulus_start + (stimulus_cycles + 0.6) * period}
.csparam stop={stop}

* device under test first, so that its mismatch draws match every other bench's
xdut inp inn vcm clk clk_cal outp outn cal trim_s trim_m6 trim_m5 trim_m4 trim_m3 trim_m2 trim_m1
+ trim_m0 iref vdda vddd 0 vigil_comp

* supplies ramp up with CLK still and reset held
vdda vdda 0 pwl(0 {supply_start * vdd} {ramp} {vdd})
vddd vddd 0 pwl(0 {supply_start * vddd} {ramp} {vddd})
iref vdda iref 10u
vcm vcm 0 0.3
* Reset is asserted by a falling edge once the supplies are up. The
* controller's model under d_cosim sees no reset that is low from time zero,
* so CAL, and with it the clock gate, would stay shut.
vrst rst_n 0 pwl(0 {vddd} {reset_assert} {vddd} {reset_assert + edge} 0 {release} 0 {release + edge} {vddd})

* bench-only cells on their own supply, so the macro's supplies are VDDA and VDDD alone
vbench vbench 0 pwl(0 {supply_start * vddd} {ramp} {vddd})

* clock through a kit buffer
vck ck 0 pulse(0 {vddd} {clock_start} {edge} {edge} {period / 2 - edge} {period})
xckbuf clk ck vbench 0 sg13g2_buf_4

* inputs through 2 kohm; the sources come from the stimulus file
rsrcp srcp inp 2k
rsrcn srcn inn 2k

* kit flops load both outputs, clocked on the falling edge
xckinv ckn clk vbench 0 sg13g2_inv_1
xflopp dec decn ckn outp vbench vbench 0 sg13g2_dfrbp_1
xflopn spare sparen ckn outn vbench vbench 0 sg13g2_dfrbp_1

* controller on the gated clock
* The 80 fF stands for the clock pins of its 26 flops (about 3 fF each in the
* kit's typical Liberty), which d_cosim does not present.
xcal clk_cal rst_n dec cal trim_s trim_m6 trim_m5 trim_m4 trim_m3 trim_m2 trim_m1 trim_m0 done
+ vigil_cal_cosim vddd={vddd}
xwcal clk_cal 0 cparasitic C=80f

* ngspice's default relative tolerance, looser than the blocks' benches: at
* tt it gave the same decisions, trip points, code and power (within 0.01 %)
* as 3e-4, with a third fewer time points.
.options reltol=1e-3
.save v(clk) v(clk_cal) v(dec) v(rst_n) v(done) v(cal) v(srcp) v(srcn) i(vdda) i(vddd)
+ v(trim_s) v(trim_m6) v(trim_m5) v(trim_m4) v(trim_m3) v(trim_m2) v(trim_m1) v(trim_m0)
+ v(xdut.ib_dac) v(xdut.ib_pre) v(xdut.ib_aux) v(xdut.ib_shift) v(xdut.dacp) v(xdut.dacn)

.control
* The clock sets the step while it runs; 5 ns only bounds the still period.
tran 100p $&stop 0 5n
set wr_singlescale
wrdata chain.txt v(clk) v(clk_cal) v(dec) v(rst_n) v(done) v(cal) v(srcp) v(srcn) i(vdda) i(vddd) v(trim_s) v(trim_m6) v(trim_m5) v(trim_m4) v(trim_m3) v(trim_m2) v(trim_m1) v(trim_m0) v(xdut.ib_dac) v(xdut.ib_pre) v(xdut.ib_aux) v(xdut.ib_shift) v(xdut.dacp) v(xdut.dacn)
.endc
.end
