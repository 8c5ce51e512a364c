* Loop filter preset settling and bias start-up

* Shunt every node with 1 Tohm, so that the idle drivers' floating nodes do not stall
* gmin stepping. It moves the leakage figures by under 1 pA.
.option rshunt=1e12

* presets from both sides to both levels, one filter per case
Vdd vdd 0 {vdd}
Xbias nbias pbias vpre_s vpre_l vpre_m vth_hi vth_lo vth_lm vdd 0 bias
Xpump 0 0 0 0 0 0 vctrl_pump nbias pbias vdd 0 cp
Vhold vctrl_pump 0 {0.5*vdd}
Cw_nbias nbias 0 {cwire}
Cw_pbias pbias 0 {cwire}
.param start=1n
.param hold=10n
Vgo go 0 pwl(0 0 {start} 0 {start+15p} {vdd} {start+hold} {vdd} {start+hold+15p} 0)
Vidle idle 0 0
Xs_low vs_low go idle idle vpre_s vpre_l vpre_m vdd 0 lf
Xs_high vs_high go idle idle vpre_s vpre_l vpre_m vdd 0 lf
Xl_low vl_low idle go idle vpre_s vpre_l vpre_m vdd 0 lf
Xl_high vl_high idle go idle vpre_s vpre_l vpre_m vdd 0 lf
Xm_low vm_low idle idle go vpre_s vpre_l vpre_m vdd 0 lf
Xm_high vm_high idle idle go vpre_s vpre_l vpre_m vdd 0 lf
.ic v(vs_low)=0.2 v(vl_low)=0.2 v(vm_low)=0.2 v(vs_high)=0.6 v(vl_high)=0.6 v(vm_high)=0.6

* bias start-up from zero, loaded by a pump
Vramp ramp 0 pwl(0 0 1n 0 1.05n {vdd})
Xstart nbias_s pbias_s vpre_s_s vpre_l_s vpre_m_s vth_hi_s vth_lo_s vth_lm_s ramp 0 bias
Xpump_s 0 0 0 0 0 0 vctrl_s nbias_s pbias_s ramp 0 cp
Vhold_s vctrl_s 0 {0.5*vdd}

.control
set num_threads=1

* preset settling, errors against the ideal level
tran 0.5p 12n
let t_check = 1n + 15p + 2.5n
let t_final = 10n
foreach case s_low s_high
  meas tran vchk find v(v$case) at=$&t_check
  meas tran vfin find v(v$case) at=$&t_final
  meas tran v0 find v(v$case) at=0.9n
  meas tran lvl find v(vdd) at=$&t_final
  let lvl = 0.60 * lvl
  let error_check = (vchk - lvl) * 1e3
  let error_final = (vfin - lvl) * 1e3
  let settle_error = (vchk - vfin) * 1e3
  echo "preset_{$case}_start_v = $&v0"
  echo "preset_{$case}_error_2n5_mv = $&error_check"
  echo "preset_{$case}_error_final_mv = $&error_final"
  echo "preset_{$case}_settling_2n5_mv = $&settle_error"
end
foreach case l_low l_high
  meas tran vchk find v(v$case) at=$&t_check
  meas tran vfin find v(v$case) at=$&t_final
  meas tran v0 find v(v$case) at=0.9n
  meas tran lvl find v(vdd) at=$&t_final
  let lvl = 0.40 * lvl
  let error_check = (vchk - lvl) * 1e3
  let error_final = (vfin - lvl) * 1e3
  let settle_error = (vchk - vfin) * 1e3
  echo "preset_{$case}_start_v = $&v0"
  echo "preset_{$case}_error_2n5_mv = $&error_check"
  echo "preset_{$case}_error_final_mv = $&error_final"
  echo "preset_{$case}_settling_2n5_mv = $&settle_error"
end
foreach case m_low m_high
  meas tran vchk find v(v$case) at=$&t_check
  meas tran vfin find v(v$case) at=$&t_final
  meas tran v0 find v(v$case) at=0.9n
  meas tran lvl find v(vdd) at=$&t_final
  let lvl = 0.50 * lvl
  let error_check = (vchk - lvl) * 1e3
  let error_final = (vfin - lvl) * 1e3
  let settle_error = (vchk - vfin) * 1e3
  echo "preset_{$case}_start_v = $&v0"
  echo "preset_{$case}_error_2n5_mv = $&error_check"
  echo "preset_{$case}_error_final_mv = $&error_final"
  echo "preset_{$case}_settling_2n5_mv = $&settle_error"
end
meas tran ipre avg i(Vdd) from=1.1n to=3.5n
let power = -ipre * v(vdd)[0] * 1e3
echo "power_of_six_drivers_in_preset_mw = $&power"

* start-up of the bias, whose supply ramps from zero with every node at 1 ns
meas tran nfinal find v(nbias_s) at=11.9n
meas tran pfinal find v(pbias_s) at=11.9n
let n_off = abs(v(nbias_s) - nfinal)
let p_off = abs(v(pbias_s) - pfinal)
meas tran t_n when n_off=3m cross=last
meas tran t_p when p_off=3m cross=last
let t_n_ns = (t_n - 1n) * 1e9
let t_p_ns = (t_p - 1n) * 1e9
echo "startup_nbias_v = $&nfinal"
echo "startup_pbias_v = $&pfinal"
echo "startup_nbias_within_3mv_ns = $&t_n_ns"
echo "startup_pbias_within_3mv_ns = $&t_p_ns"
.endc
