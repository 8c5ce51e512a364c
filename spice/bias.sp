* Pump bias and window levels
.subckt bias nbias pbias vpre_s vpre_l vpre_m vth_hi vth_lo vth_lm vdd vss

* beta multiplier
Nbp1 pg pg vdd vdd pmos_rvt l=100n nfin=2 $ long for mirror accuracy
Nbp2 na pg vdd vdd pmos_rvt l=100n nfin=2 $ same as the diode
Nbn1 na na vss vss nmos_rvt l=20n nfin=1 $ unit side of the 1:8 pair
Nbn2 pg na rs vss nmos_rvt l=20n nfin=8 $ eight times the unit side
* Rbm trims the pump current, about 4% per kohm at 25.5 kohm.
Rbm rs vss {rscale*25.5k}

* start-up, pulls pg low until na rises
Rst vdd st {rscale*1meg}
Nss st na vss vss nmos_lvt l=20n nfin=2 $ outweighs the pull-up once na is up
Nsu pg st vss vss nmos_rvt l=20n nfin=1 $ kick only, off in operation

* Lift nbias from pbias at power-up, because the diode alone slews the pump gates for
* several nanoseconds. The follower is cut off once pbias falls below nbias.
Nkn vdd pbias nbias vss nmos_lvt l=20n nfin=2 $ kick only, off once pbias is below nbias

* nbias diode at the down units' current density
Nbp3 nbias pg vdd vdd pmos_rvt l=100n nfin=8 $ four times the core current, one pump unit
Nns sn vdd vss vss nmos_rvt l=20n nfin=32 $ copy of a pump leg select
Ndn nbias nbias sn vss nmos_rvt l=100n nfin=4 m=8 $ two down units, l matched

* pbias diode, twelve devices fed by eight down devices
Nms sm vdd vss vss nmos_rvt l=20n nfin=32 $ copy of a pump leg select
Nmn pbias nbias sm vss nmos_rvt l=100n nfin=4 m=8 $ two down units, l matched
Nps sp vss vdd vdd pmos_rvt l=20n nfin=48 $ trimmed so that up equals down at 0.52 vdd, within 6 percent at both window ends at ss
Ndp pbias pbias sp vdd pmos_rvt l=100n nfin=4 m=12 $ three up units, l matched

* window and preset levels from one divider of vdd
* shares of vdd: vth_hi 0.64, vpre_s 0.60, vpre_m 0.50, vpre_l 0.40, vth_lm 0.33, vth_lo 0.29
* The low end sits where the always-on footer carries most of the fall, so that the slowest band
* reaches 512 ps at vth_lm at ff, 105 C, where the line is fastest near the low end of the
* window. vth_lm stays 0.04 vdd above vth_lo, the lock-point margin.
Rd1 vdd vth_hi {rscale*126k}
Rd2 vth_hi vpre_s {rscale*14k}
* Split the 70k halfway between the presets, so the other taps keep their shares.
Rd3 vpre_s vpre_m {rscale*35k}
Rd7 vpre_m vpre_l {rscale*35k}
Rd4 vpre_l vth_lm {rscale*24.5k} $ 0.07 vdd
Rd6 vth_lm vth_lo {rscale*14k} $ 0.04 vdd, the margin
Rd5 vth_lo vss {rscale*101.5k} $ 0.29 vdd

* Filter the taps against comparator and preset-driver kickback.
Ct_vth_hi vth_hi vss {cscale*50f}
Ct_vth_lo vth_lo vss {cscale*50f}
Ct_vth_lm vth_lm vss {cscale*50f}
Ct_vpre_s vpre_s vss {cscale*1p}
Ct_vpre_l vpre_l vss {cscale*1p}
Ct_vpre_m vpre_m vss {cscale*1p}

* wire load
Cw_pg pg vss {cwire}
Cw_na na vss {cwire}
Cw_rs rs vss {cwire}
Cw_st st vss {cwire}
Cw_sn sn vss {cwire}
Cw_sm sm vss {cwire}
Cw_sp sp vss {cwire}
.ends bias
