VIGIL-COMP extracted core: decision time at 0.6 mV overdrive about its trip point
* The trip point is found first by bisection on short runs at a still input,
* then the input alternates +/-vod about it, so every evaluation flips OUTP and OUTN.

.include $ROOT/build/netlist/vigil_bias.spice
.include $ROOT/build/netlist/vigil_shift.spice
.include $ROOT/build/netlist/vigil_dac.spice
.param vtrip=0 vod=0 period=5n

* the core first, as in the top level, then the project's own leaves around it
xdut shp shn dacp dacn clk outp outn ib_pre ib_aux vdda 0 vigil_core
xshift inp inn vcm cal shp shn ib_shift vdda 0 vigil_shift
xdac trim_s trim_m trim_m trim_m trim_m trim_m trim_m trim_m cal dacp dacn ib_dac vdda 0 vigil_dac
xbias iref ib_shift ib_pre ib_aux ib_dac vdda 0 vigil_bias

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
vcm vcm 0 0.3

* estimated wires between the blocks, as in the top level
xwshp shp 0 cparasitic C=15f
xwshn shn 0 cparasitic C=15f
xwdacp dacp 0 cparasitic C=20f
xwdacn dacn 0 cparasitic C=20f
xwbias1 ib_pre 0 cparasitic C=10f
xwbias2 ib_aux 0 cparasitic C=10f
xwbias3 ib_dac 0 cparasitic C=10f
xwbias4 ib_shift 0 cparasitic C=10f

* calibrated state, code 0
vcal cal 0 0
vts trim_s 0 0
vtm trim_m 0 0

* inputs through 2 kohm about VCM + vtrip/2, changing at the falling CLK edge
vsrcp srcp 0 pulse({0.3+vtrip/2-vod/2} {0.3+vtrip/2+vod/2} {period/2} 50p 50p {period-50p} {2*period})
vsrcn srcn 0 pulse({0.3-vtrip/2+vod/2} {0.3-vtrip/2-vod/2} {period/2} 50p 50p {period-50p} {2*period})
rsrcp srcp inp 2k
rsrcn srcn inn 2k

* clock through a kit buffer
vck ck 0 pulse(0 {vddd} {period} 50p 50p {period/2-50p} {period})
xckbuf clk ck vddd 0 sg13g2_buf_4

* flop loads, clocked on the falling edge
xckinv ckn clk vddd 0 sg13g2_inv_1
xflopp decp decpn ckn outp vddd vddd 0 sg13g2_dfrbp_1
xflopn decn decnn ckn outn vddd vddd 0 sg13g2_dfrbp_1

.control
* bisection: two evaluations at a still input, the second one read
let low = -60m
let high = 60m
echo input decision > bisect.txt
let step = 0
while step < 14
  if step = 0
    let vin = low
  else
    if step = 1
      let vin = high
    else
      let vin = (low + high) / 2
    end
  end
  alterparam vtrip = $&vin
  reset
  tran 50p 14n
  meas tran latched find v(outp) at=13.5n
  meas tran supply find v(vdda) at=13.5n
  let up = latched gt (supply / 2)
  echo $&vin $&up >> bisect.txt
  if step > 1
    if up
      let high = vin
    else
      let low = vin
    end
  end
  let step = step + 1
end
let trip = (low + high) / 2
let trip_mv = trip * 1000
echo trip_point_mv = $&trip_mv

* +/-vod about the trip point
alterparam vtrip = $&trip
alterparam vod = 0.6m
reset
tran 20p 63n
wrdata core.txt v(clk) v(outp) v(outn) v(inp) v(inn)
.endc
.end
