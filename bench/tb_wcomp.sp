* window comparator testbench
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

Vdd vdd 0 {vdd}
Vddk vddk 0 {vdd}

* thresholds from a vdd divider, as at the bias outputs, one for each comparator
Rth1h vdd vth_hi_h {126k*rscale}
Rth2h vth_hi_h vth_lm_h {98k*rscale}
Rth3h vth_lm_h vth_lo_h {14k*rscale}
Rth4h vth_lo_h 0 {112k*rscale}
Cth_hi_h vth_hi_h 0 {50f*cscale}
Cth_lm_h vth_lm_h 0 {50f*cscale}
Cth_lo_h vth_lo_h 0 {50f*cscale}
Rth1l vdd vth_hi_l {126k*rscale}
Rth2l vth_hi_l vth_lm_l {98k*rscale}
Rth3l vth_lm_l vth_lo_l {14k*rscale}
Rth4l vth_lo_l 0 {112k*rscale}
Cth_hi_l vth_hi_l 0 {50f*cscale}
Cth_lm_l vth_lm_l 0 {50f*cscale}
Cth_lo_l vth_lo_l 0 {50f*cscale}
Rth1m vdd vth_hi_m {126k*rscale}
Rth2m vth_hi_m vth_lm_m {98k*rscale}
Rth3m vth_lm_m vth_lo_m {14k*rscale}
Rth4m vth_lo_m 0 {112k*rscale}
Cth_hi_m vth_hi_m 0 {50f*cscale}
Cth_lm_m vth_lm_m 0 {50f*cscale}
Cth_lo_m vth_lo_m 0 {50f*cscale}
Rth1k vdd vth_hi_k {126k*rscale}
Rth2k vth_hi_k vth_lm_k {98k*rscale}
Rth3k vth_lm_k vth_lo_k {14k*rscale}
Rth4k vth_lo_k 0 {112k*rscale}
Cth_hi_k vth_hi_k 0 {50f*cscale}
Cth_lm_k vth_lm_k 0 {50f*cscale}
Cth_lo_k vth_lo_k 0 {50f*cscale}

* logic clock at 400 MHz through 50 ohm with 15 ps edges
Vclk clksrc 0 pulse(0 {vdd} 200p 15p 15p 1.235n 2.5n)
Rclk clksrc clk 50

* slow ramps of vctrl across each threshold, 0.2 mV a sample, into 1 pF
Vrh rh 0 pwl(0 {0.625*vdd} 10n {0.625*vdd} 260n {0.655*vdd})
Rrh rh vc_hi 10k
Cvh vc_hi 0 1p
Vrl rl 0 pwl(0 {0.305*vdd} 10n {0.305*vdd} 260n {0.335*vdd})
Rrl rl vc_lo 10k
Cvl vc_lo 0 1p
Vrm rm 0 pwl(0 {0.345*vdd} 10n {0.345*vdd} 260n {0.375*vdd})
Rrm rm vc_lm 10k
Cvm vc_lm 0 1p

* trial low for the upper and lower comparators, high for the margin, from a logic output
* A stiff source on trial stopped the transient at 16 ns with a timestep too small in its branch.
Vtrial trialsrc 0 {vdd}
Rtrial trialsrc trial 1k

* vctrl held on 1 pF alone, for kickback and power
Vhold hold 0 {0.48*vdd}
Rhold hold vc_k 1g
Cvk vc_k 0 1p

* comparators, outputs loaded by synchroniser inputs
Xhi vc_hi vth_hi_h vth_lo_h vth_lm_h 0 clk hi_h lo_h vdd 0 wcomp
Xlo vc_lo vth_hi_l vth_lo_l vth_lm_l 0 clk hi_l lo_l vdd 0 wcomp
Xlm vc_lm vth_hi_m vth_lo_m vth_lm_m trial clk hi_m lo_m vdd 0 wcomp
Xk vc_k vth_hi_k vth_lo_k vth_lm_k 0 clk hi_k lo_k vddk 0 wcomp
Ch1 hi_h 0 0.5f
Ch2 lo_h 0 0.5f
Ch3 hi_l 0 0.5f
Ch4 lo_l 0 0.5f
Ch5 hi_k 0 0.5f
Ch6 lo_k 0 0.5f
Ch7 hi_m 0 0.5f
Ch8 lo_m 0 0.5f
.ic v(vc_hi)={0.625*vdd} v(vc_lo)={0.305*vdd} v(vc_lm)={0.345*vdd} v(vc_k)={0.48*vdd}
+ v(vth_hi_h)={0.64*vdd} v(vth_lm_h)={0.36*vdd} v(vth_lo_h)={0.32*vdd}
+ v(vth_hi_l)={0.64*vdd} v(vth_lm_l)={0.36*vdd} v(vth_lo_l)={0.32*vdd}
+ v(vth_hi_m)={0.64*vdd} v(vth_lm_m)={0.36*vdd} v(vth_lo_m)={0.32*vdd}
+ v(vth_hi_k)={0.64*vdd} v(vth_lm_k)={0.36*vdd} v(vth_lo_k)={0.32*vdd}

.control
set num_threads=1
tran 1p 265n 0 2p uic

* trip points on the rising ramp, against the cycle average of each threshold
* The threshold nodes take a kick from the decision itself, so they are read as a
* one-cycle average rather than at the output edge.
meas tran t_hi when v(hi_h)=$&vhalf rise=1 td=20n
meas tran t_lo when v(lo_l)=$&vhalf fall=1 td=20n
meas tran t_lm when v(lo_m)=$&vhalf fall=1 td=20n
meas tran trip_hi_v find v(vc_hi) at=$&t_hi
meas tran trip_lo_v find v(vc_lo) at=$&t_lo
meas tran trip_lm_v find v(vc_lm) at=$&t_lm
let t_hi_start = t_hi - 2.5e-9
let t_lo_start = t_lo - 2.5e-9
let t_lm_start = t_lm - 2.5e-9
meas tran ref_hi_v avg v(vth_hi_h) from=$&t_hi_start to=$&t_hi
meas tran ref_lo_v avg v(vth_lo_l) from=$&t_lo_start to=$&t_lo
meas tran ref_lm_v avg v(vth_lm_m) from=$&t_lm_start to=$&t_lm
let offset_hi_mv = 1e3 * (trip_hi_v - ref_hi_v)
let offset_lo_mv = 1e3 * (trip_lo_v - ref_lo_v)
let offset_lm_mv = 1e3 * (trip_lm_v - ref_lm_v)

* kickback on a 1 pF vctrl
meas tran vk_max max v(vc_k) from=100n to=250n
meas tran vk_min min v(vc_k) from=100n to=250n
let kick_pp_mv = 1e3 * (vk_max - vk_min)

* supply power at 400 MHz
meas tran idd avg i(vddk) from=100.2n to=250.2n
let power_uw_400m = -1e6 * idd * vsupply
print trip_hi_v offset_hi_mv trip_lo_v offset_lo_mv trip_lm_v offset_lm_mv kick_pp_mv power_uw_400m
.endc
.end
