* divide-by-8 testbench
.csparam vsupply={vdd}
.csparam vhalf={vdd/2}

* supplies, one per instance for power
Vdd20 vdd20 0 {vdd}
Vdd32 vdd32 0 {vdd}

* reference at 2.0 and 3.2 GHz through 50 ohm with 15 ps edges
Vref20 src20 0 pulse(0 {vdd} 50p 15p 15p 235p 500p)
Rref20 src20 in20 50
Vref32 src32 0 pulse(0 {vdd} 50p 15p 15p 141.25p 312.5p)
Rref32 src32 in32 50

* dividers, each loaded by the logic clock root
X20 in20 out20 vdd20 0 div8
X32 in32 out32 vdd32 0 div8
Cload20 out20 0 2f
Cload32 out32 0 2f

.control
set num_threads=1
tran 0.5p 40n 0 1p uic

* divide ratio over four output periods
meas tran r20_a when v(out20)=$&vhalf rise=3
meas tran r20_b when v(out20)=$&vhalf rise=7
meas tran f20_a when v(out20)=$&vhalf fall=1 td=$&r20_a
meas tran r32_a when v(out32)=$&vhalf rise=3
meas tran r32_b when v(out32)=$&vhalf rise=7
meas tran f32_a when v(out32)=$&vhalf fall=1 td=$&r32_a
let div_ratio_2g0 = (r20_b - r20_a) / 4 / 500p
let div_ratio_3g2 = (r32_b - r32_a) / 4 / 312.5p
let duty_pct_2g0 = 100 * (f20_a - r20_a) / ((r20_b - r20_a) / 4)
let duty_pct_3g2 = 100 * (f32_a - r32_a) / ((r32_b - r32_a) / 4)

* supply power at 3.2 GHz over four output periods
meas tran i32 avg i(vdd32) from=$&r32_a to=$&r32_b
meas tran i20 avg i(vdd20) from=$&r20_a to=$&r20_b
let power_uw_3g2 = -1e6 * i32 * vsupply
let power_uw_2g0 = -1e6 * i20 * vsupply
print div_ratio_2g0 div_ratio_3g2 duty_pct_2g0 duty_pct_3g2 power_uw_2g0 power_uw_3g2
.endc
.end
