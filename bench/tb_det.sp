* Dual-edge detector characteristic and reset overlap
.param fast=312.5p slow=500p start=700p phi=0
.option method=trap

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* release both detectors before the first edge
* The detectors and merge are placed without pd_release, which needs ref edges to release,
* so that each detector pairs the first edges of the sweep over the whole range of 4 pi.
Vrst rst vss pwl(0 {vdd} 100p {vdd} 115p 0)

* 3.2 GHz set: clocks through 50 ohm
Vrf srf vss pulse(0 {vdd} {start} 15p 15p {fast/2-15p} {fast})
Rrf srf rf 50
Vff sff vss pulse(0 {vdd} {start+phi*fast/2} 15p 15p {fast/2-15p} {fast})
Rff sff ff 50
Xpetf rf ff fpu fpd rst vdd vss pet_pd
Xnetf rf ff fnu fnd rst vdd vss net_pd
Xmergef fpu fpd fnu fnd upf dnf vdd vss pd_merge

* 3.2 GHz set: pump switch stand-in
Nlfu1p lfu1 upf vdd vdd pmos_rvt l=20n nfin=2
Nlfu1n lfu1 upf vss vss nmos_rvt l=20n nfin=2
Nlfu2p lfu2 upf vdd vdd pmos_rvt l=20n nfin=2
Nlfu2n lfu2 upf vss vss nmos_rvt l=20n nfin=2
Nlfd1p lfd1 dnf vdd vdd pmos_rvt l=20n nfin=2
Nlfd1n lfd1 dnf vss vss nmos_rvt l=20n nfin=2
Nlfd2p lfd2 dnf vdd vdd pmos_rvt l=20n nfin=2
Nlfd2n lfd2 dnf vss vss nmos_rvt l=20n nfin=2

* 2.0 GHz set: clocks through 50 ohm
Vrs srs vss pulse(0 {vdd} {start} 15p 15p {slow/2-15p} {slow})
Rrs srs rs 50
Vfs sfs vss pulse(0 {vdd} {start+phi*slow/2} 15p 15p {slow/2-15p} {slow})
Rfs sfs fs 50
Xpets rs fs spu spd rst vdd vss pet_pd
Xnets rs fs snu snd rst vdd vss net_pd
Xmerges spu spd snu snd ups dns vdd vss pd_merge

* 2.0 GHz set: pump switch stand-in
Nlsu1p lsu1 ups vdd vdd pmos_rvt l=20n nfin=2
Nlsu1n lsu1 ups vss vss nmos_rvt l=20n nfin=2
Nlsu2p lsu2 ups vdd vdd pmos_rvt l=20n nfin=2
Nlsu2n lsu2 ups vss vss nmos_rvt l=20n nfin=2
Nlsd1p lsd1 dns vdd vdd pmos_rvt l=20n nfin=2
Nlsd1n lsd1 dns vss vss nmos_rvt l=20n nfin=2
Nlsd2p lsd2 dns vdd vdd pmos_rvt l=20n nfin=2
Nlsd2n lsd2 dns vss vss nmos_rvt l=20n nfin=2

.control
set num_threads=1
let half = @vdd[dc] / 2

* sweep the offset from -15/8 to 15/8 of pi, zero last for the overlap
let k = 0
while k < 17
  let offset = -1.875 + 0.25 * k
  if k = 16
    let offset = 0
  end
  alterparam phi = $&offset
  reset
  tran 1p 4.7n 0 1p

  * average duty over whole cycles after the start
  * A failed meas keeps its old value, so the averages start from values that no waveform can give.
  let upf_avg = -9
  let dnf_avg = 9
  let ups_avg = -9
  let dns_avg = 9
  meas tran upf_avg avg v(upf) from=1637.5p to=4450p
  meas tran dnf_avg avg v(dnf) from=1637.5p to=4450p
  meas tran ups_avg avg v(ups) from=1700p to=4700p
  meas tran dns_avg avg v(dns) from=1700p to=4700p
  let duty_fast = (upf_avg - dnf_avg) / (2 * half)
  let duty_slow = (ups_avg - dns_avg) / (2 * half)
  echo "offset_pi = $&offset  duty_3g2 = $&duty_fast  duty_2g0 = $&duty_slow"
  let k = k + 1
end

* shortest pulses at zero offset, over the averaged cycles
let widths = vector(4)
let widths = widths * 0 + 1
let n = 4
while n < 14
  let wu = 1
  let wd = 1
  meas tran wu trig v(upf) val=$&half rise=$&n targ v(upf) val=$&half fall=$&n
  meas tran wd trig v(dnf) val=$&half rise=$&n targ v(dnf) val=$&half fall=$&n
  if wu < widths[0]
    let widths[0] = wu
  end
  if wd < widths[1]
    let widths[1] = wd
  end
  let n = n + 1
end
let n = 4
while n < 12
  let wu = 1
  let wd = 1
  meas tran wu trig v(ups) val=$&half rise=$&n targ v(ups) val=$&half fall=$&n
  meas tran wd trig v(dns) val=$&half rise=$&n targ v(dns) val=$&half fall=$&n
  if wu < widths[2]
    let widths[2] = wu
  end
  if wd < widths[3]
    let widths[3] = wd
  end
  let n = n + 1
end
let up_min_3g2_ps = widths[0] / 1e-12
let dn_min_3g2_ps = widths[1] / 1e-12
let up_min_2g0_ps = widths[2] / 1e-12
let dn_min_2g0_ps = widths[3] / 1e-12
print up_min_3g2_ps dn_min_3g2_ps up_min_2g0_ps dn_min_2g0_ps
.endc
