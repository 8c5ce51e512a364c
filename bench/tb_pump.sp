* Charge pump currents, leakage and pulse charge

* Shunt every node with 1 Tohm, so that the idle drivers' floating nodes do not stall
* gmin stepping. It moves the leakage figures by under 1 pA.
.option rshunt=1e12

* static currents, held vctrl
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Xbias nbias pbias vpre_s vpre_l vth_hi vth_lo vref 0 bias
Xpump up dn en b0 b1 b2 vctrl nbias pbias vdd 0 cp
Xfilter vctrl pre_s pre_l vpre_s vpre_l vdd 0 lf
Vc vctrl 0 {0.52*vdd}
Vup up 0 0
Vdn dn 0 0
Ven en 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vps pre_s 0 0
Vpl pre_l 0 0
Cw_nbias nbias 0 {cwire}
Cw_pbias pbias 0 {cwire}

* pulse runs in band 1, one pump and bias per case, 1 pF on vctrl
.param period=312.5p
.param width20=20p
.param width50=50p
.subckt pulsecase upin dnin supply release
Xbias nbias pbias vps vpl vhi vlo supply 0 bias
Cw_nbias nbias 0 {cwire}
Cw_pbias pbias 0 {cwire}
Xpump up dn supply supply 0 0 vpump nbias pbias supply 0 cp
Vq vpump vout 0
Cload vout 0 {cscale*1p}
Vstart held 0 {0.52*vdd}
Shold vout held release 0 holdswitch
Rup upin up 1k
Rdn dnin dn 1k
.ends pulsecase
Vt20 t20 0 pulse(0 {vdd} 1n 15p 15p {width20-15p} {period})
Vt50 t50 0 pulse(0 {vdd} 1n 15p 15p {width50-15p} {period})
* two 15 ps pulses a cycle on both inputs, as in lock
Vt15 t15 0 pulse(0 {vdd} 1n 15p 15p 0 {period/2})
Vd1 s1 0 {vdd}
Vd2 s2 0 {vdd}
Vd3 s3 0 {vdd}
Xboth t20 t20 s3 release pulsecase
Xup20 t20 0 s2 release pulsecase
Xdn20 0 t20 s2 release pulsecase
Xup50 t50 0 s2 release pulsecase
Xdn50 0 t50 s2 release pulsecase
Xlock t15 t15 s1 release pulsecase
.model holdswitch sw vt=0.5 vh=0.1 ron=1k roff=1e15
Vrelease release 0 pwl(0 1 0.5n 1 0.51n 0)

.control
set num_threads=1

* find the window levels
op
let lo = v(vth_lo)
let hi = v(vth_hi)
let s = v(vdd)
set lo = "$&lo"
set hi = "$&hi"
set supply = "$&s"
echo "vth_lo_v = $lo"
echo "vth_hi_v = $hi"

let ib = -i(Vref) * 1e6
echo "bias_supply_current_ua = $&ib"

* sweep every band at the window's middle and both ends, in percent of vdd
foreach level 52 40 64
  let held = $level / 100 * $supply
  alter Vc dc = $&held
  foreach b2 0 1
    alter Vb2 dc = $b2 * $supply
    foreach b1 0 1
      alter Vb1 dc = $b1 * $supply
      foreach b0 0 1
        alter Vb0 dc = $b0 * $supply
        let band = 4 * $b2 + 2 * $b1 + $b0
        set band = "$&band"
        alter Vup dc = $supply
        alter Vdn dc = 0
        op
        let iup = i(Vc) * 1e6
        set iup = "$&iup"
        alter Vup dc = 0
        alter Vdn dc = $supply
        op
        let idn = -i(Vc) * 1e6
        let diff = 100 * ($iup - idn) / idn
        set idn = "$&idn"
        set diff = "$&diff"
        echo "i_up_at_{$level}pct_band{$band}_ua = $iup"
        echo "i_dn_at_{$level}pct_band{$band}_ua = $idn"
        echo "up_minus_dn_at_{$level}pct_band{$band}_pct = $diff"
      end
    end
  end
end
alter Vdn dc = 0

* leakage with the pump disabled and both presets low
alter Ven dc = 0
alter Vb0 dc = 0
alter Vb1 dc = $supply
alter Vb2 dc = 0
alter Vc dc = $lo
op
let leak = -i(Vc) * 1e9
set leak = "$&leak"
echo "leak_into_vctrl_at_lo_na = $leak"
alter Vc dc = 0.52 * $supply
op
let leak = -i(Vc) * 1e9
set leak = "$&leak"
echo "leak_into_vctrl_at_mid_na = $leak"
alter Vc dc = $hi
op
let leak = -i(Vc) * 1e9
set leak = "$&leak"
echo "leak_into_vctrl_at_hi_na = $leak"
alter Ven dc = $supply
alter Vc dc = 0.52 * $supply
op
let power = -i(Vdd) * $supply * 1e3
set power = "$&power"
echo "static_power_mw = $power"

* pulse runs, 8 cycles after a settling cycle
tran 1p 4.0n
let t1 = 1.3125n
let t2 = 1.3125n + 8 * 312.5p
foreach case both up20 dn20 up50 dn50 lock
  meas tran v1 find v(x{$case}.vout) at=$&t1
  meas tran v2 find v(x{$case}.vout) at=$&t2
  meas tran q integ i(v.x{$case}.vq) from=$&t1 to=$&t2
  let dv = (v2 - v1) / 8 * 1e6
  let qc = q / 8 * 1e18
  echo "dv_per_cycle_{$case}_uv = $&dv"
  echo "charge_per_cycle_{$case}_ac = $&qc"
end
meas tran q_one integ i(v.xup20.vq) from=$&t1 to=$&t2
meas tran q_net integ i(v.xboth.vq) from=$&t1 to=$&t2
let ratio = 100 * q_net / q_one
echo "net_charge_equal_20ps_pct_of_one_pulse = $&ratio"
meas tran ilock avg i(Vd1) from=$&t1 to=$&t2
let power = -ilock * $supply * 1e3
echo "locked_power_bias_and_pump_mw = $&power"
.endc
