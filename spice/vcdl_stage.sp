* Starved delay stage with load bands
.subckt vcdl_stage in out vctrl b0 b1 b2 vdd vss
* The mismatch model gives every device 15 mV of sigma_vt whatever its fin count, so only repeats (m)
* average it. The repeat counts below set the duty spread, and the fins set the speed.
* The pull-up, the input device and the footers are one-fin repeats, so that every fin averages the
* threshold error.
* The pull-up's threshold sets where the rise starts on the slow starved input, which made it the
* largest part of the spine's duty spread (1.5 points of 2.2 at tt, 2.0 GHz, as eight-fin pairs).
Nup out in vdd vdd pmos_rvt l=20n nfin=1 m=16 $ unstarved rise, faster than the fall so the window moves a large share of the delay; sixteen one-fin repeats
Ndn out in foot vss nmos_rvt l=20n nfin=1 m=24 $ in series with the footers, which set the fall; 24 one-fin repeats

* footers
* Near the long-delay end the keeper carries most of the fall, and one 15 mV error on it moved the
* spine's edge split by 2.0 ps at ss, so it is repeated like the footers.
Nstarve foot vctrl vss vss nmos_lvt l=40n nfin=1 m=36 $ near threshold at vth_lo, so vctrl = 0 adds little delay. Long for flicker. 36 one-fin repeats, since the footers were the second largest part of the duty spread
Nkeep foot vdd vss vss nmos_rvt l=40n nfin=1 m=5 $ always on, carries the fall at vctrl = 0. Five fins in all, one under the first sizing, so the band spans outgrow the band step

* base load
* The stage's own load must dwarf its wiring, which stays 0.15 fF a net whatever the stage's size.
* About 5.2 fF here, 1.9 fF of next-stage gates and the drains make doubled wires cost 5.8% of a
* stage's delay at ss, band 0.
Cfix out vss {cscale*5.2f}

* load bands
* One plate a band bit, binary weighted, because every off plate still loads the output with its
* own plate wire. The switches sit at the bottom plates, where an off plate rests at vss.
Nsw0 plate0 b0 vss vss nmos_lvt l=20n nfin=4 $ low Vt for a short on resistance, about 4 fins a unit
Csw0 out plate0 {cscale*4.3f}
Nsw1 plate1 b1 vss vss nmos_lvt l=20n nfin=9 $ two units
Csw1 out plate1 {cscale*8.6f}
Nsw2 plate2 b2 vss vss nmos_lvt l=20n nfin=17 $ four units
Csw2 out plate2 {cscale*17.2f}

Cw_foot foot vss {cwire}
Cw_plate0 plate0 vss {cwire}
Cw_plate1 plate1 vss {cwire}
Cw_plate2 plate2 vss {cwire}
.ends
