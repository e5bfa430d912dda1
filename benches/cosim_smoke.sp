VIGIL-COMP: vigil_cal under d_cosim against a behavioural comparator
* A smoke test of the controller, its d_cosim wrapper and the clock gate of
* vigil_comp, not of the IP. The comparator is a stand-in: its inputs sit at
* 0 V, its trip point is vtrip at code zero and moves by lsb a magnitude
* step, up with TRIM_S = 1, down with TRIM_S = 0; it decides 1 while the trip
* point is below zero, and a flop on the falling clock edge holds the
* decision as DEC. The controller runs on the kit's clock gate (transistor
* level), enabled by CAL as in vigil_comp.
*
* Reset is asserted at 2 ns and released at 20 ns. The controller's model
* under d_cosim sees no reset that is low from time zero, so the falling edge
* is what sets CAL and opens the gate. Reset is asserted again at 400 ns, in
* the middle of the search, and released at 420 ns. That search ends with
* done, the gate must then stop the controller's clock, and a reset at
* 1400 ns must start it again for a third search.
*
* After make rtl, with the kit's ngspice start-up file (make cosim-smoke sets
* it); the includes are relative to this file, so any working folder will do:
*   ngspice -b benches/cosim_smoke.sp                    trip point -10.05 mV
*   ngspice -D vtrip_mv=17.2 -b benches/cosim_smoke.sp   another trip point
* make cosim-smoke runs both. One offset a run: the Icarus engine inside
* ngspice 45 runs once a process, so alterparam and reset cannot repeat it.
* Prints cal_cycles, trim_sign, trim_code (+/- magnitude, + with
* TRIM_S = 1), done, and cosim_smoke = PASS or FAIL; a failure exits 1.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vddd=1.2 lsb=0.3m
.csparam vmid={vddd/2}
.csparam lsb={lsb}

.include ../cells/vigil_cal_cosim.spice

* 200 MHz clock, 50 ps edges; each reset release comes 1 ns before an edge
vddd vddd 0 {vddd}
vclk clk 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
vrst rst_n 0 pwl(0 {vddd} 2n {vddd} 2.05n 0 20n 0 20.05n {vddd} 400n {vddd} 400.05n 0 420n 0 420.05n {vddd}
+ 1400n {vddd} 1400.05n 0 1420n 0 1420.05n {vddd})

* the clock gate of vigil_comp
xgate clk_cal clk cal vddd 0 sg13g2_lgcp_1

* Comparator stand-in
vtrip trip0 0 -10.05m
btrim trim 0 v = (v(trim_s) > vddd/2 ? lsb : -lsb) * (
+ (v(m6) > vddd/2 ? 64 : 0) + (v(m5) > vddd/2 ? 32 : 0) +
+ (v(m4) > vddd/2 ? 16 : 0) + (v(m3) > vddd/2 ? 8 : 0) +
+ (v(m2) > vddd/2 ? 4 : 0) + (v(m1) > vddd/2 ? 2 : 0) + (v(m0) > vddd/2 ? 1 : 0))
bcmp cmp 0 v = (v(trip0) + v(trim) < 0) ? vddd : 0

* The decision flop, clocked on the falling edge; every delay set here
abr [clk cmp] [clk_d cmp_d] bench_adc
.model bench_adc adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=5p fall_delay=5p
ainv clk_d clkb_d bench_inv
.model bench_inv d_inverter rise_delay=10p fall_delay=10p
aff cmp_d clkb_d null null dec_d null bench_dff
.model bench_dff d_dff clk_delay=40p set_delay=40p reset_delay=40p
+ rise_delay=10p fall_delay=10p ic=0
adac [dec_d] [dec] bench_dac
.model bench_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=30p t_fall=30p

xcal clk_cal rst_n dec cal trim_s m6 m5 m4 m3 m2 m1 m0 done vigil_cal_cosim
+ vddd={vddd}

.control
set num_threads=1
if $?vtrip_mv
  alter vtrip dc = $vtrip_mv * 1e-3
end
tran 10p 2300n 0 100p

* A failed meas keeps the value it had: start each from -1 and check.
let t_rel = -1
let t_clk = -1
let t_clk2 = -1
let t_done = -1
let t_cal = -1
let t_done_last = -1
let t_rel_last = -1
let t_clk_last = -1
let t_gated_first = -1
let t_gated_held = -1
let t_gated_open = -1
let t_gated_again = -1
let t_pulse_rise = -1
let t_pulse_fall = -1
meas tran t_rel when v(rst_n)=$&vmid rise=2
meas tran t_clk when v(clk)=$&vmid rise=1 from=$&t_rel
meas tran t_clk2 when v(clk)=$&vmid rise=2 from=$&t_rel
meas tran t_done when v(done)=$&vmid rise=1
meas tran t_cal when v(cal)=$&vmid fall=1
meas tran t_rel_last when v(rst_n)=$&vmid rise=3
meas tran t_clk_last when v(clk)=$&vmid rise=1 from=$&t_rel_last
meas tran t_done_last when v(done)=$&vmid rise=2

* the gated clock through the first reset and the one during the search
meas tran t_gated_first when v(clk_cal)=$&vmid rise=2 from=2.1n to=20n
meas tran t_gated_held when v(clk_cal)=$&vmid rise=3 from=400.1n to=420n

* the last gated pulse before done, whole, and none after it until the next reset
meas tran t_pulse_rise when v(clk_cal)=$&vmid rise=last from=$&t_rel to=$&t_done
meas tran t_pulse_fall when v(clk_cal)=$&vmid fall=1 from=$&t_pulse_rise
let gate_quiet_from = t_done + 1n
meas tran t_gated_open when v(clk_cal)=$&vmid rise=1 from=$&gate_quiet_from to=1400n

* and running again after that reset
meas tran t_gated_again when v(clk_cal)=$&vmid rise=10 from=1400.1n to=1480n

let ok = 1
if t_rel lt 0 | t_clk lt 0 | t_clk2 lt 0 | t_rel_last lt 0 | t_clk_last lt 0
  echo "error: reset releases or clock edges not found"
  let ok = 0
end
if t_done lt 0 | t_done_last lt 0
  echo "error: done did not rise after both full searches"
  let ok = 0
end
if t_cal lt 0
  echo "error: cal never fell"
  let ok = 0
end
if t_gated_first lt 0 | t_gated_held lt 0
  echo "error: the gated clock does not run while reset is asserted"
  let ok = 0
end
let gated_pulse_ns = (t_pulse_fall - t_pulse_rise) * 1e9
if t_pulse_rise lt 0 | t_pulse_fall lt 0 | gated_pulse_ns lt 2
  echo "error: the last gated pulse before done is $&gated_pulse_ns ns, not a whole half period"
  let ok = 0
end
if t_gated_open gt 0
  echo "error: the gated clock rose at $&t_gated_open s, after done"
  let ok = 0
end
if t_gated_again lt 0
  echo "error: the gated clock did not run again after the reset that followed done"
  let ok = 0
end

* Rising clock edges from the release after the mid-search reset to done:
* the first edge after the release is cycle 1, and done follows its edge by
* some 25 ps through the gate.
let cal_cycles = -1
if ok
  let cal_cycles = 1 + floor((t_done - t_clk) / (t_clk2 - t_clk))
end
let cal_cycles_again = -1
if ok
  let cal_cycles_again = 1 + floor((t_done_last - t_clk_last) / (t_clk2 - t_clk))
end

* The code at the end, each line at a clean level (an unknown reads vddd/2)
let last = length(time) - 1
let bits = vector(7)
let bits[0] = v(m0)[last]
let bits[1] = v(m1)[last]
let bits[2] = v(m2)[last]
let bits[3] = v(m3)[last]
let bits[4] = v(m4)[last]
let bits[5] = v(m5)[last]
let bits[6] = v(m6)[last]
let lines = vector(10)
let lines[0] = bits[0]
let lines[1] = bits[1]
let lines[2] = bits[2]
let lines[3] = bits[3]
let lines[4] = bits[4]
let lines[5] = bits[5]
let lines[6] = bits[6]
let lines[7] = v(trim_s)[last]
let lines[8] = v(done)[last]
let lines[9] = v(cal)[last]
let level = 2 * vmid
let i = 0
let unclean = 0
while i lt 10
  if abs(lines[i] - level / 2) lt 0.4 * level
    let unclean = unclean + 1
  end
  let i = i + 1
end
if unclean gt 0
  echo "error: $&unclean outputs are not at 0 or vddd at the end"
  let ok = 0
end

let trim_sign = 0
if lines[7] gt vmid
  let trim_sign = 1
end
let mag = 0
let i = 0
while i lt 7
  if bits[i] gt vmid
    let mag = mag + 2^i
  end
  let i = i + 1
end
let trim_code = mag
if trim_sign eq 0 & mag gt 0
  let trim_code = -mag
end
let done = 0
if lines[8] gt vmid
  let done = 1
end
let cal_end = 0
if lines[9] gt vmid
  let cal_end = 1
end

* What the controller must find for this trip point
let trip = v(trip0)[0]
let want_sign = 0
let want_mag = floor(trip / lsb)
if trip lt 0
  let want_sign = 1
  let want_mag = ceil(-trip / lsb) - 1
end
if want_mag gt 127
  let want_mag = 127
end
let want_code = want_mag
if want_sign eq 0 & want_mag gt 0
  let want_code = -want_mag
end

let trip_mv = trip * 1000
echo "trip_point_mv = $&trip_mv"
echo "cal_cycles = $&cal_cycles"
echo "cal_cycles_after_done = $&cal_cycles_again"
echo "gated_last_pulse_ns = $&gated_pulse_ns"
echo "trim_sign = $&trim_sign"
echo "trim_code = $&trim_code"
echo "done = $&done"
echo "expected_trim_code = $&want_code"

if cal_cycles ne 155 | cal_cycles_again ne 155
  echo "error: cal_cycles is $&cal_cycles and $&cal_cycles_again, not 155"
  let ok = 0
end
if trim_sign ne want_sign | mag ne want_mag
  echo "error: trim_code is $&trim_code, not $&want_code"
  let ok = 0
end
if done ne 1 | cal_end ne 0
  echo "error: at the end done is $&done and cal is $&cal_end, not 1 and 0"
  let ok = 0
end
if ok
  echo "cosim_smoke = PASS"
else
  echo "cosim_smoke = FAIL"
  quit 1
end
.endc

.end
