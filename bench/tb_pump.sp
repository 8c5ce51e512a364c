* Charge pump currents, leakage and pulse charge

* Shunt every node with 100 Gohm, so that the idle drivers' floating nodes do not stall
* gmin stepping. It moves the leakage figures by about 10 pA.
.option rshunt=1e11

* static currents, held vctrl
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Xbias nbias pbias vpre_s vpre_l vpre_m vth_hi vth_lo vth_lm vref 0 bias
Xpump up dn en b0 b1 b2 vctrl nbias pbias vdd 0 cp
Xfilter vctrl pre_s pre_l pre_m vpre_s vpre_l vpre_m vdd 0 lf
Vc vctrl 0 {0.52*vdd}
Vup up 0 0
Vdn dn 0 0
Ven en 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vps pre_s 0 0
Vpl pre_l 0 0
Vpm pre_m 0 0
Cw_nbias nbias 0 {cwire}
Cw_pbias pbias 0 {cwire}

* pulse runs in band 1, one pump and bias per case, 1 pF on vctrl
.param period=312.5p
.subckt driver in out supply
Np1 mid in supply supply pmos_rvt l=20n nfin=2
Nn1 mid in 0 0 nmos_rvt l=20n nfin=2
Np2 out mid supply supply pmos_rvt l=20n nfin=4
Nn2 out mid 0 0 nmos_rvt l=20n nfin=4
.ends driver
.subckt pulsecase upin dnin supply release
Xbias nbias pbias vps vpl vpm vhi vlo vlm supply 0 bias
Cw_nbias nbias 0 {cwire}
Cw_pbias pbias 0 {cwire}
Xdrive_up upin up supply driver
Xdrive_dn dnin dn supply driver
Xpump up dn supply supply 0 0 vpump nbias pbias supply 0 cp
Vq vpump vout 0
Cload vout 0 {cscale*1p}
Vstart held 0 {0.52*vdd}
Shold vout held release 0 holdswitch
.ends pulsecase

* Source widths are at half swing, so the 15 ps pulse has a flat top of almost nothing.
* A zero flat top would make the source hold high to the end of the run.
Vt15 t15 0 pulse(0 {vdd} 1n 15p 15p 0.01p {period/2})
Vt20 t20 0 pulse(0 {vdd} 1n 15p 15p 5p {period/2})
Vt50 t50 0 pulse(0 {vdd} 1n 15p 15p 35p {period})
Vlow low 0 0
Vd1 s1 0 {vdd}
Vd2 s2 0 {vdd}
Vd3 s3 0 {vdd}

* two pulses a cycle, as from the two detectors
Xlock t15 t15 s1 release pulsecase
Xboth t20 t20 s3 release pulsecase
Xup20 t20 low s2 release pulsecase
Xdn20 low t20 s2 release pulsecase

* one long pulse a cycle
Xup50 t50 low s2 release pulsecase
Xdn50 low t50 s2 release pulsecase
.model holdswitch sw vt=0.5 vh=0.1 ron=1k roff=1e15
Vrelease release 0 pwl(0 1 0.5n 1 0.51n 0)

.control
set num_threads=1

* Power down the pulse cases during the static sweep, because with them powered one of
* the band sweep's operating points failed to converge.
alter Vd1 dc = 0
alter Vd2 dc = 0
alter Vd3 dc = 0

* find the window levels
op
let lo = v(vth_lo)
let hi = v(vth_hi)
let s = v(vdd)
let nfinal = v(nbias)
let pfinal = v(pbias)
set lo = "$&lo"
set hi = "$&hi"
set supply = "$&s"
set nfinal = "$&nfinal"
set pfinal = "$&pfinal"
echo "vth_lo_v = $lo"
echo "vth_hi_v = $hi"
echo "nbias_v = $nfinal"
echo "pbias_v = $pfinal"

let ib = -i(Vref) * 1e6
echo "bias_supply_current_ua = $&ib"

* sweep every band at the window's middle and both ends
let mid = 0.52 * $supply
set mid = "$&mid"
foreach held $mid $lo $hi
  alter Vc dc = $held
  let mv = floor(1000 * $held + 0.5)
  set level = "$&mv"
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
        echo "i_up_at_{$level}mv_band{$band}_ua = $iup"
        echo "i_dn_at_{$level}mv_band{$band}_ua = $idn"
        echo "up_minus_dn_at_{$level}mv_band{$band}_pct = $diff"
      end
    end
  end
end
alter Vdn dc = 0

* dump node against vctrl between pulses, band 1
alter Vb0 dc = $supply
alter Vb1 dc = 0
alter Vb2 dc = 0
foreach held $lo $mid $hi
  alter Vc dc = $held
  let mv = floor(1000 * $held + 0.5)
  set level = "$&mv"
  op
  let offset = (v(xpump.vdump) - v(vctrl)) * 1e3
  echo "dump_offset_at_{$level}mv_mv = $&offset"
end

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
alter Vd1 dc = $supply
alter Vd2 dc = $supply
alter Vd3 dc = $supply
tran 1p 8.0n
let t1 = 1.3125n
let t2 = 1.3125n + 8 * 312.5p
foreach case lock both up20 dn20 up50 dn50
  meas tran q integ i(v.x{$case}.vq) from=$&t1 to=$&t2
  let qc = q / 8 * 1e18
  echo "charge_per_cycle_{$case}_ac = $&qc"
end
meas tran q_up integ i(v.xup20.vq) from=$&t1 to=$&t2
meas tran q_dn integ i(v.xdn20.vq) from=$&t1 to=$&t2
meas tran q_both integ i(v.xboth.vq) from=$&t1 to=$&t2
meas tran q_lock integ i(v.xlock.vq) from=$&t1 to=$&t2
let q_one = (q_up - q_dn) / 4
let one = q_one / 8 * 1e18
echo "charge_one_20ps_pulse_ac = $&one"
let ratio = 100 * q_both / q_one
echo "net_charge_equal_20ps_pct_of_one_pulse = $&ratio"
let ratio = 100 * q_lock / q_one
echo "net_charge_equal_15ps_pct_of_one_pulse = $&ratio"

* widths at the pump inputs, at half swing
let half = $supply / 2
meas tran w15 trig v(xlock.up) val=$&half rise=3 targ v(xlock.up) val=$&half fall=3
meas tran w20 trig v(xboth.up) val=$&half rise=3 targ v(xboth.up) val=$&half fall=3
let w15 = w15 * 1e12
let w20 = w20 * 1e12
echo "input_width_15_ps = $&w15"
echo "input_width_20_ps = $&w20"

* bias lines' swing from the switch edges
meas tran pmax max v(xup20.pbias) from=$&t1 to=$&t2
meas tran pmin min v(xup20.pbias) from=$&t1 to=$&t2
meas tran nmax max v(xdn20.nbias) from=$&t1 to=$&t2
meas tran nmin min v(xdn20.nbias) from=$&t1 to=$&t2
let kick = (pmax - pmin) * 1e3
echo "pbias_kick_up20_mv = $&kick"
let kick = (nmax - nmin) * 1e3
echo "nbias_kick_dn20_mv = $&kick"

meas tran ilock avg i(Vd1) from=$&t1 to=$&t2
let power = -ilock * $supply * 1e3
echo "locked_power_bias_and_pump_mw = $&power"

.endc
