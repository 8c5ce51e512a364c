* Bias start-up from zero
.option rshunt=1e12

* supply ramp, every node at zero
Vramp ramp 0 pwl(0 0 50p {vdd})
Xbias nbias pbias vpre_s vpre_l vpre_m vth_hi vth_lo vth_lm ramp 0 bias

* pump disabled, as before the detector is armed
Vlow low 0 0
Xpump low low low low low low vctrl nbias pbias ramp 0 cp
Cfilter vctrl 0 {cscale*1p}
Cw_nbias nbias 0 {cwire}
Cw_pbias pbias 0 {cwire}

.control
set num_threads=1
tran 2p 20n 0 2p uic

* settling is the last time outside 3 mV of the level at the end of the run
let last = length(time) - 1
let nerr = abs(v(nbias) - v(nbias)[last])
let perr = abs(v(pbias) - v(pbias)[last])
meas tran tn when nerr=3m fall=last
meas tran tp when perr=3m fall=last
let tn_ns = tn * 1e9
let tp_ns = tp * 1e9
echo "startup_nbias_ns = $&tn_ns"
echo "startup_pbias_ns = $&tp_ns"
.endc
.end
