* vigil_dac transfer and settling checks, run by dac_dc.sp, dac_ss.sp and dac_ff.sp

.control
* Each code is a separate operating point because a DC sweep across the
* switch thresholds falls back to gmin stepping at every point anyway.
* The codes are zero, every bit and every major carry, both signs.
let magnitude = vector(14)
let magnitude[0] = 0
let magnitude[1] = 1
let magnitude[2] = 2
let magnitude[3] = 3
let magnitude[4] = 4
let magnitude[5] = 7
let magnitude[6] = 8
let magnitude[7] = 15
let magnitude[8] = 16
let magnitude[9] = 31
let magnitude[10] = 32
let magnitude[11] = 63
let magnitude[12] = 64
let magnitude[13] = 127

* V(DACN) - V(DACP) for each magnitude, by sign and CAL level
let pos_cal1 = vector(14)
let neg_cal1 = vector(14)
let pos_cal0 = vector(14)
let neg_cal0 = vector(14)
let nodes = vector(7)
set results = $curplot

* transfer, half unit off (CAL high) then on
let cal = 1
while cal ge 0
  alter vcalsel dc = $&cal
  let j = 0
  while j < 14
    let code = 128 + magnitude[j]
    alter vcode dc = $&code
    op
    let out = v(dacn) - v(dacp)
    let vbus = v(xdac.bus)
    let vbit6 = v(xdac.bit6)
    let vbit0 = v(xdac.bit0)
    let vret = v(xdac.ret)
    let vib = v(ib)
    let idd = -i(vdd)
    set point = $curplot
    setplot $results
    if cal = 1
      let pos_cal1[j] = {$point}.out
      if j = 12
        let nodes[5] = {$point}.vbit0
      end
      if j = 13
        let nodes[0] = {$point}.vib
        let nodes[1] = {$point}.vbus
        let nodes[2] = {$point}.vbit6
        let nodes[3] = {$point}.vbit0
        let nodes[4] = {$point}.idd
        let nodes[6] = {$point}.vret
      end
    else
      let pos_cal0[j] = {$point}.out
    end

    let code = magnitude[j]
    alter vcode dc = $&code
    op
    let out = v(dacn) - v(dacp)
    set point = $curplot
    setplot $results
    if cal = 1
      let neg_cal1[j] = {$point}.out
    else
      let neg_cal0[j] = {$point}.out
    end
    let j = j + 1
  end
  let cal = cal - 1
end

* step size and bit weights, half unit off
let lsb = (pos_cal1[13] - neg_cal1[13]) / 254
let lsb_mv = lsb * 1e3
let full_scale_pos_mv = pos_cal1[13] * 1e3
let full_scale_neg_mv = neg_cal1[13] * 1e3
echo "lsb_mv = $&lsb_mv"
echo "full_scale_pos_mv = $&full_scale_pos_mv"
echo "full_scale_neg_mv = $&full_scale_neg_mv"
let k = 0
while k < 7
  let j = 2 * k
  if k = 0
    let j = 1
  end
  let weight_pos = pos_cal1[j] / lsb
  let weight_neg = -neg_cal1[j] / lsb
  echo "bit{$&k}_weight_pos_lsb = $&weight_pos"
  echo "bit{$&k}_weight_neg_lsb = $&weight_neg"
  let k = k + 1
end

* major carries, 2^k - 1 to 2^k
let worst = 0
let monotonic = 1
let k = 1
while k < 7
  let j = 2 * k
  let dnl_pos = (pos_cal1[j] - pos_cal1[j - 1]) / lsb - 1
  let dnl_neg = (neg_cal1[j - 1] - neg_cal1[j]) / lsb - 1
  echo "carry{$&k}_dnl_pos_lsb = $&dnl_pos"
  echo "carry{$&k}_dnl_neg_lsb = $&dnl_neg"
  let worst = max(worst, max(abs(dnl_pos), abs(dnl_neg)))
  let monotonic = monotonic * (dnl_pos gt -1) * (dnl_neg gt -1)
  let k = k + 1
end
let dnl_midscale = (pos_cal1[12] - pos_cal1[11]) / lsb - 1
echo "dnl_midscale_lsb = $&dnl_midscale"
echo "dnl_carry_max_lsb = $&worst"
echo "monotonic = $&monotonic"

* half unit on (CAL low)
let half_unit_pos = (pos_cal0[0] - pos_cal1[0]) / lsb
let half_unit_neg = (neg_cal1[0] - neg_cal0[0]) / lsb
let zero_step = (pos_cal0[0] - neg_cal0[0]) / lsb
let full_scale_pos_cal0_mv = pos_cal0[13] * 1e3
echo "half_unit_pos_lsb = $&half_unit_pos"
echo "half_unit_neg_lsb = $&half_unit_neg"
echo "zero_step_cal0_lsb = $&zero_step"
echo "full_scale_pos_cal0_mv = $&full_scale_pos_cal0_mv"

* operating point at full code
let v_ib_dac = nodes[0]
let v_dump_full = nodes[6]
let v_bus_full = nodes[1]
let v_bit6_on = nodes[2]
let v_bit0_on = nodes[3]
let v_bit0_off = nodes[5]
let idd_full_ua = nodes[4] * 1e6
echo "v_ib_dac = $&v_ib_dac"
echo "v_dump_full = $&v_dump_full"
echo "v_bus_full = $&v_bus_full"
echo "v_bit6_on = $&v_bit6_on"
echo "v_bit0_on = $&v_bit0_on"
echo "v_bit0_off = $&v_bit0_off"
echo "idd_full_ua = $&idd_full_ua"

* settling of DACN - DACP, and of DACP alone, to 1/4 LSB of its value 99 ns
* after each step
alter vcalsel dc = 0
tran 20p 410n
let start = vector(4)
let start[0] = 10n
let start[1] = 110n
let start[2] = 210n
let start[3] = 310n
let j = 0
let worst = 0
let worst_single = 0
let difference = v(dacn) - v(dacp)
foreach step fullscale down midscale sign
  let t1 = start[j]
  let t2 = t1 + 99n
  meas tran final find difference at=$&t2
  meas tran final_single find v(dacp) at=$&t2
  let late = (time ge t1) * (time lt t2) * (abs(difference - final) gt {$results}.lsb / 4)
  let settle = (vecmax(time * late) - t1) * 1e9
  let late = (time ge t1) * (time lt t2) * (abs(v(dacp) - final_single) gt {$results}.lsb / 4)
  let settle_single = (vecmax(time * late) - t1) * 1e9
  echo "settle_{$step}_ns = $&settle"
  echo "settle_{$step}_dacp_ns = $&settle_single"
  let worst = max(worst, settle)
  let worst_single = max(worst_single, settle_single)
  let j = j + 1
end
echo "settle_max_ns = $&worst"
echo "settle_max_dacp_ns = $&worst_single"
* The first counted decision is made on the third rising edge after a code
* change, 15 ns later at 5 ns a cycle. The DAC gets 12 ns of that and the
* preamp the rest to follow its auxiliary gates.
let settled_within_12ns = worst lt 12
echo "settled_within_12ns = $&settled_within_12ns"
.endc
