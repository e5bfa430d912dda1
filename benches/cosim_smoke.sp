VIGIL-COMP: vigil_cal under d_cosim against a behavioural comparator
* A smoke test of the controller and its d_cosim wrapper, not of the IP.
* The comparator is a stand-in: its inputs sit at 0 V, its trip point is
* vtrip at code zero and moves by lsb a magnitude step, up with TRIM_S = 1,
* down with TRIM_S = 0; it decides 1 while the trip point is below zero, and
* a flop on the falling clock edge holds the decision as DEC.
*
* After make rtl; the includes are relative to this file, so any working
* folder will do:
*   ngspice -b benches/cosim_smoke.sp                    trip point -10.05 mV
*   ngspice -D vtrip_mv=17.2 -b benches/cosim_smoke.sp   another trip point
* make cosim-smoke runs both. One offset a run: the Icarus engine inside
* ngspice 45 runs once a process, so alterparam and reset cannot repeat it.
* Prints cal_cycles, trim_sign, trim_code (+/- magnitude, + with
* TRIM_S = 1), done, and cosim_smoke = PASS or FAIL; a failure exits 1.

.param vddd=1.2 lsb=0.3m
.csparam vmid={vddd/2}
.csparam lsb={lsb}

.include ../cells/vigil_cal_cosim.spice

* 200 MHz clock, 50 ps edges; reset released at 20 ns, 1 ns before an edge
vclk clk 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
vrst rst_n 0 pwl(0 0 20n 0 20.05n {vddd})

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

xcal clk rst_n dec cal trim_s m6 m5 m4 m3 m2 m1 m0 done vigil_cal_cosim
+ vddd={vddd}

.control
set num_threads=1
if $?vtrip_mv
  alter vtrip dc = $vtrip_mv * 1e-3
end
tran 10p 900n

* A failed meas keeps the value it had: start each from -1 and check.
let t_rel = -1
let t_clk = -1
let t_clk2 = -1
let t_done = -1
let t_cal = -1
meas tran t_rel when v(rst_n)=$&vmid rise=1
meas tran t_clk when v(clk)=$&vmid rise=1 from=$&t_rel
meas tran t_clk2 when v(clk)=$&vmid rise=2 from=$&t_rel
meas tran t_done when v(done)=$&vmid rise=1
meas tran t_cal when v(cal)=$&vmid fall=1

let ok = 1
if t_rel lt 0 | t_clk lt 0 | t_clk2 lt 0
  echo "error: reset release or clock edges not found"
  let ok = 0
end
if t_done lt 0
  echo "error: done never rose"
  let ok = 0
end
if t_cal lt 0
  echo "error: cal never fell"
  let ok = 0
end

* Rising clock edges from reset release to done: the first edge after the
* release is cycle 1, and done follows its edge by some 25 ps.
let cal_cycles = -1
if ok
  let cal_cycles = 1 + floor((t_done - t_clk) / (t_clk2 - t_clk))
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
echo "trim_sign = $&trim_sign"
echo "trim_code = $&trim_code"
echo "done = $&done"
echo "expected_trim_code = $&want_code"

if cal_cycles ne 155
  echo "error: cal_cycles is $&cal_cycles, not 155"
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
