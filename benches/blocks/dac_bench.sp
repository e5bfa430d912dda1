* vigil_dac bench body, included by dac_dc.sp, dac_ss.sp and dac_ff.sp

.include ../../build/netlist/vigil_dac.spice

VDD vdda 0 {vdd}
IREF vdda ib 2.5u

* code decoder
* CODE carries the 8-bit code as a voltage (0 to 255, sign in bit 7).
* The RC after each bit gives the drivers a 50 ps edge.
VCODE code 0 dc 0 pwl(0 128 10n 128 10.02n 255 110n 255 110.02n 191 210n 191 210.02n 192 310n 192 310.02n 64)
BS sd 0 V = {vdd}*(floor((V(code)+0.01)/128) - 2*floor((V(code)+0.01)/256))
B6 m6d 0 V = {vdd}*(floor((V(code)+0.01)/64) - 2*floor((V(code)+0.01)/128))
B5 m5d 0 V = {vdd}*(floor((V(code)+0.01)/32) - 2*floor((V(code)+0.01)/64))
B4 m4d 0 V = {vdd}*(floor((V(code)+0.01)/16) - 2*floor((V(code)+0.01)/32))
B3 m3d 0 V = {vdd}*(floor((V(code)+0.01)/8) - 2*floor((V(code)+0.01)/16))
B2 m2d 0 V = {vdd}*(floor((V(code)+0.01)/4) - 2*floor((V(code)+0.01)/8))
B1 m1d 0 V = {vdd}*(floor((V(code)+0.01)/2) - 2*floor((V(code)+0.01)/4))
B0 m0d 0 V = {vdd}*(floor(V(code)+0.01) - 2*floor((V(code)+0.01)/2))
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
VCAL cal 0 dc {vdd}

XDAC s m6 m5 m4 m3 m2 m1 m0 cal dacp dacn ib vdda 0 vigil_dac

* auxiliary pair gates in the preamp
CLP dacp 0 100f
CLN dacn 0 100f

.option method=gear reltol=1e-4 itl2=300

.control
* transfer with the half unit off (CAL high), then on
dc vcode 0 255 1
let d1 = v(dacn) - v(dacp)
let idd_full = -i(vdd)[255] * 1e6
let v_ib = v(ib)[255]
let v_bus = v(xdac.bus)[255]
let v_bit0 = v(xdac.bit0)[255]
let v_bit6 = v(xdac.bit6)[255]
let v_bit6_off = v(xdac.bit6)[191]
set sweep1 = $curplot
alter vcal dc = 0
dc vcode 0 255 1
let d0 = v(dacn) - v(dacp)
let d1 = {$sweep1}.d1

* signed order, -127 to +127
let ord1 = vector(256)
let ord0 = vector(256)
let i = 0
while i < 128
  let ord1[i] = d1[127 - i]
  let ord1[128 + i] = d1[128 + i]
  let ord0[i] = d0[127 - i]
  let ord0[128 + i] = d0[128 + i]
  let i = i + 1
end

* CAL high: 254 steps of one LSB and a zero step between -0 and +0
let lsb = (ord1[255] - ord1[0]) / 254
let step1 = (ord1[1,255] - ord1[0,254]) / lsb
let neg1 = step1[0,126]
let pos1 = step1[128,254]
let mono1 = (vecmin(neg1) gt 0) * (vecmin(pos1) gt 0)
let dnl1 = max(vecmax(abs(neg1 - 1)), vecmax(abs(pos1 - 1)))
let dnl_mid = (d1[192] - d1[191]) / lsb - 1
let zero1 = step1[127]

* CAL low: 255 equal steps, the middle one made by the two half units
let lsb0 = (ord0[255] - ord0[0]) / 255
let step0 = (ord0[1,255] - ord0[0,254]) / lsb0
let mono0 = vecmin(step0) gt 0
let dnl0 = vecmax(abs(step0 - 1))
let inl0 = vecmax(abs((ord0 - ord0[0]) / lsb0 - vector(256)))
let half = (d0[128] - d1[128]) / lsb
let zero0 = step0[127]

let lsb_mv = lsb * 1e3
let fs_pos_mv = ord1[255] * 1e3
let fs_neg_mv = ord1[0] * 1e3
echo "lsb_mv = $&lsb_mv"
echo "full_scale_pos_mv = $&fs_pos_mv"
echo "full_scale_neg_mv = $&fs_neg_mv"
echo "monotonic_cal1 = $&mono1"
echo "monotonic_cal0 = $&mono0"
echo "dnl_max_cal1_lsb = $&dnl1"
echo "dnl_max_cal0_lsb = $&dnl0"
echo "inl_max_cal0_lsb = $&inl0"
echo "dnl_midscale_lsb = $&dnl_mid"
echo "half_unit_lsb = $&half"
echo "zero_step_cal1_lsb = $&zero1"
echo "zero_step_cal0_lsb = $&zero0"
let k = 0
while k < 7
  let weight = d1[128 + 2^k] / lsb / 2^k
  echo "bit$&k weight_per_unit = $&weight"
  let k = k + 1
end
echo "idd_full_ua = $&{$sweep1}.idd_full"
echo "v_ib_dac = $&{$sweep1}.v_ib"
echo "v_bus_full = $&{$sweep1}.v_bus"
echo "v_bit0_on = $&{$sweep1}.v_bit0"
echo "v_bit6_on = $&{$sweep1}.v_bit6"
echo "v_bit6_off = $&{$sweep1}.v_bit6_off"

* settling to 1/4 LSB after each code step
tran 5p 410n
let tstep = vector(4)
let tstep[0] = 10n
let tstep[1] = 110n
let tstep[2] = 210n
let tstep[3] = 310n
let j = 0
let worst = 0
while j < 4
  let t1 = tstep[j]
  let t2 = t1 + 100n
  meas tran vfinal find v(dacp) at=$&t2
  let err = abs(v(dacp) - vfinal)
  let late = (time ge t1) * (time lt t2) * (err gt lsb / 4)
  let settle_ns = (vecmax(time * late) - t1) * 1e9
  echo "settle_ns step$&j = $&settle_ns"
  let worst = max(worst, settle_ns)
  let j = j + 1
end
echo "settle_ns_max = $&worst"
.endc
