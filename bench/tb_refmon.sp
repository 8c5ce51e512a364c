* reference monitor testbench
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.param tstop=15n

Vdd vdd 0 {vdd}
Vdd32 vdd32 0 {vdd}

* 2.0 GHz, stops low after its last pulse
Va srca 0 pulse(0 {vdd} 100p 15p 15p 235p 500p {floor(tstop/500p)})
Ra srca refa 50

* 2.0 GHz, stops high: a step in series holds it up after the last pulse
Vb1 srcb1 0 pulse(0 {vdd} 100p 15p 15p 235p 500p {floor(tstop/500p)})
Vb2 srcb srcb1 pwl(0 0 {tstop+300p} 0 {tstop+315p} {vdd})
Rb srcb refb 50

* 3.2 GHz, stops low
Vc srcc 0 pulse(0 {vdd} 100p 15p 15p 141.25p 312.5p {floor(tstop/312.5p)})
Rc srcc refc 50

* 3.2 GHz, stops high
Vd1 srcd1 0 pulse(0 {vdd} 100p 15p 15p 141.25p 312.5p {floor(tstop/312.5p)})
Vd2 srcd srcd1 pwl(0 0 {tstop+250p} 0 {tstop+265p} {vdd})
Rd srcd refd 50

* monitors, each loaded by a logic input
Xa refa oka vdd 0 refmon
Xb refb okb vdd 0 refmon
Xc refc okc vdd32 0 refmon
Xd refd okd vdd 0 refmon
Cla oka 0 1f
Clb okb 0 1f
Clc okc 0 1f
Cld okd 0 1f

.control
set num_threads=1
tran 0.5p 30n 0 1p uic

* lowest ref_ok while ref toggles, after the timers settle
meas tran okmin_2g0_a min v(oka) from=3n to=14n
meas tran okmin_2g0_b min v(okb) from=3n to=14n
meas tran okmin_3g2_c min v(okc) from=3n to=14n
meas tran okmin_3g2_d min v(okd) from=3n to=14n

* time from the last ref edge to the fall of ref_ok
meas tran edge_a when v(refa)=$&vhalf cross=last
meas tran edge_b when v(refb)=$&vhalf cross=last
meas tran edge_c when v(refc)=$&vhalf cross=last
meas tran edge_d when v(refd)=$&vhalf cross=last
meas tran fall_a when v(oka)=$&vhalf fall=last
meas tran fall_b when v(okb)=$&vhalf fall=last
meas tran fall_c when v(okc)=$&vhalf fall=last
meas tran fall_d when v(okd)=$&vhalf fall=last
let okmin_v = min(min(okmin_2g0_a, okmin_2g0_b), min(okmin_3g2_c, okmin_3g2_d))
let fall_ns_2g0_stop_low = (fall_a - edge_a) * 1e9
let fall_ns_2g0_stop_high = (fall_b - edge_b) * 1e9
let fall_ns_3g2_stop_low = (fall_c - edge_c) * 1e9
let fall_ns_3g2_stop_high = (fall_d - edge_d) * 1e9

* supply power at 3.2 GHz while ref toggles
meas tran idd32 avg i(vdd32) from=3n to=14n
let power_uw_3g2 = -1e6 * idd32 * vsupply
print okmin_v fall_ns_2g0_stop_low fall_ns_2g0_stop_high fall_ns_3g2_stop_low fall_ns_3g2_stop_high power_uw_3g2
.endc
.end
