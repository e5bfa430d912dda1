* vigil_bias output checks, run by bias_dc.sp, bias_ss.sp and bias_ff.sp

.control
op
let supply_ua = (-i(vdd) - i(vshift)) * 1e6
let v_iref = v(iref)
let v_pref = v(xbias.pref)
let vds_nmirror = v(xbias.nx_ref)
let vsd_pmirror = v(vdda) - v(xbias.px_ref)
echo "v_iref = $&v_iref"
echo "v_pref = $&v_pref"
echo "vds_nmirror = $&vds_nmirror"
echo "vsd_pmirror = $&vsd_pmirror"
echo "supply_ua = $&supply_ua"
let vsup = v(vdda)
set vsup = "$&vsup"
let nshift = floor((vsup - 0.65) / 0.01 + 0.5)
set nshift = "$&nshift"

* Each output is swept on its own, 10 mV a step, while the others stay at
* their nominal voltage. The window is where the current stays within 2 %
* of its nominal value.

* IB_SHIFT sinks, nominal VDDA - 0.65 V
dc vshift 0 $vsup 0.01
let iout = -i(vshift) * 1e6
let vout = vector(length(iout)) * 0.01
let k = $nshift
let inom = iout[k]
let ilow = iout[k - 15]
let ihigh = iout[k + 15]
let change_pct = 100 * (ihigh - ilow) / inom
let rout_mohm = 0.3 / abs(ihigh - ilow)
let inside = abs(iout / inom - 1) lt 0.02
let wlow = vecmin(vout + 10 * (1 - inside))
let whigh = vecmax(vout - 10 * (1 - inside))
echo "ib_shift_ua = $&inom"
echo "ib_shift_low_ua = $&ilow"
echo "ib_shift_high_ua = $&ihigh"
echo "ib_shift_change_pct = $&change_pct"
echo "ib_shift_rout_mohm = $&rout_mohm"
echo "ib_shift_window_low_v = $&wlow"
echo "ib_shift_window_high_v = $&whigh"

* IB_PRE sources, nominal 0.55 V
dc vpre 0 $vsup 0.01
let iout = i(vpre) * 1e6
let vout = vector(length(iout)) * 0.01
let k = 55
let inom = iout[k]
let ilow = iout[k - 15]
let ihigh = iout[k + 15]
let change_pct = 100 * (ihigh - ilow) / inom
let rout_mohm = 0.3 / abs(ihigh - ilow)
let inside = abs(iout / inom - 1) lt 0.02
let wlow = vecmin(vout + 10 * (1 - inside))
let whigh = vecmax(vout - 10 * (1 - inside))
echo "ib_pre_ua = $&inom"
echo "ib_pre_low_ua = $&ilow"
echo "ib_pre_high_ua = $&ihigh"
echo "ib_pre_change_pct = $&change_pct"
echo "ib_pre_rout_mohm = $&rout_mohm"
echo "ib_pre_window_low_v = $&wlow"
echo "ib_pre_window_high_v = $&whigh"

* IB_AUX sources, nominal 0.55 V
dc vaux 0 $vsup 0.01
let iout = i(vaux) * 1e6
let vout = vector(length(iout)) * 0.01
let k = 55
let inom = iout[k]
let ilow = iout[k - 15]
let ihigh = iout[k + 15]
let change_pct = 100 * (ihigh - ilow) / inom
let rout_mohm = 0.3 / abs(ihigh - ilow)
let inside = abs(iout / inom - 1) lt 0.02
let wlow = vecmin(vout + 10 * (1 - inside))
let whigh = vecmax(vout - 10 * (1 - inside))
echo "ib_aux_ua = $&inom"
echo "ib_aux_low_ua = $&ilow"
echo "ib_aux_high_ua = $&ihigh"
echo "ib_aux_change_pct = $&change_pct"
echo "ib_aux_rout_mohm = $&rout_mohm"
echo "ib_aux_window_low_v = $&wlow"
echo "ib_aux_window_high_v = $&whigh"

* IB_DAC sources, nominal 0.5 V
dc vdac 0 $vsup 0.01
let iout = i(vdac) * 1e6
let vout = vector(length(iout)) * 0.01
let k = 50
let inom = iout[k]
let ilow = iout[k - 15]
let ihigh = iout[k + 15]
let change_pct = 100 * (ihigh - ilow) / inom
let rout_mohm = 0.3 / abs(ihigh - ilow)
let inside = abs(iout / inom - 1) lt 0.02
let wlow = vecmin(vout + 10 * (1 - inside))
let whigh = vecmax(vout - 10 * (1 - inside))
echo "ib_dac_ua = $&inom"
echo "ib_dac_low_ua = $&ilow"
echo "ib_dac_high_ua = $&ihigh"
echo "ib_dac_change_pct = $&change_pct"
echo "ib_dac_rout_mohm = $&rout_mohm"
echo "ib_dac_window_low_v = $&wlow"
echo "ib_dac_window_high_v = $&whigh"
.endc
