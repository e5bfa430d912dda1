* vigil_dac mid-scale DNL over mismatch samples, typical corner

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.include dac_bench.sp

.control
* Every seed draws a new mismatch sample, which reset builds into the circuit.
* Codes +0, +1, +63, +64 and +127 with the half unit off.
let samples = 50
let dnl = vector(samples)
let unit = vector(samples)
let code = vector(5)
let code[0] = 128
let code[1] = 129
let code[2] = 191
let code[3] = 192
let code[4] = 255
let out = vector(5)
set results = $curplot

let n = 0
while n < samples
  let seed = n + 1
  setseed $&seed
  reset
  let j = 0
  while j < 5
    let c = code[j]
    alter vcode dc = $&c
    op
    let diff = v(dacn) - v(dacp)
    set point = $curplot
    setplot $results
    let out[j] = {$point}.diff
    let j = j + 1
  end
  let lsb = (out[4] - out[0]) / 127
  let step = (out[3] - out[2]) / lsb - 1
  let weight = (out[1] - out[0]) / lsb
  let dnl[n] = step
  let unit[n] = weight
  echo "seed{$&seed}_dnl_midscale_lsb = $&step"
  echo "seed{$&seed}_unit_lsb = $&weight"
  let n = n + 1
end

let dnl_mean = mean(dnl)
let dnl_sigma = sqrt(mean((dnl - dnl_mean)^2) * samples / (samples - 1))
let dnl_3sigma = 3 * dnl_sigma
let unit_sigma_pct = 100 * sqrt(mean((unit - mean(unit))^2) * samples / (samples - 1))
echo "samples = $&samples"
echo "dnl_midscale_mean_lsb = $&dnl_mean"
echo "dnl_midscale_sigma_lsb = $&dnl_sigma"
echo "dnl_midscale_3sigma_lsb = $&dnl_3sigma"
let dnl_worst = vecmax(abs(dnl))
echo "dnl_midscale_worst_lsb = $&dnl_worst"
echo "unit_sigma_pct = $&unit_sigma_pct"
.endc

.end
