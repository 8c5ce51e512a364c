* Band-scaled pump bias and window levels
.subckt bias_banded b0 b1 b2 nbias pbias vpre_s vpre_l vpre_m vth_hi vth_lo vth_lm vdd vss

* beta multiplier, every device repeated four times for matching
Nbp1 pg pg vdd vdd pmos_rvt l=100n nfin=2 m=4 $ long for mirror accuracy; four for matching
Nbp2 na pg vdd vdd pmos_rvt l=100n nfin=2 m=4 $ same as the diode, four
Nbn1 na na vss vss nmos_rvt l=20n nfin=1 m=4 $ unit side of the 1:8 pair, four
Nbn2 pg na rs vss nmos_rvt l=20n nfin=8 m=4 $ eight times the unit side, four
* Rbm sets the pump current with the pair's ratio; the repeats leave it unchanged in weak inversion.
Rbm rs vss {rscale*25.5k}

* start-up, pulls pg low until na rises
Rst vdd st {rscale*1meg}
Nss st na vss vss nmos_lvt l=20n nfin=2 $ outweighs the pull-up once na is up
Nsu pg st vss vss nmos_rvt l=20n nfin=1 $ kick only, off in operation

* Lift nbias from pbias at power-up, because the diode alone slews the pump gates for
* several nanoseconds. The follower is cut off once pbias falls below nbias.
Nkn vdd pbias nbias vss nmos_lvt l=20n nfin=2 $ kick only, off once pbias is below nbias

* band legs into the nbias diode, 10 fixed and 2, 4 and 8 selected by the low band bits
Nsw0 sw0 vss vdd vdd pmos_rvt l=20n nfin=40 $ always on, the same drop as the selects
Nsw1 sw1 b0 vdd vdd pmos_rvt l=20n nfin=8 $ leg select, four fins a device
Nsw2 sw2 b1 vdd vdd pmos_rvt l=20n nfin=16 $ leg select, four fins a device
Nsw3 sw3 b2 vdd vdd pmos_rvt l=20n nfin=32 $ leg select, four fins a device
Nl0 nbias pg sw0 vdd pmos_rvt l=100n nfin=4 m=10 $ fixed legs, ten of 24 parts of half the core current
Nl1 nbias pg sw1 vdd pmos_rvt l=100n nfin=4 m=2 $ two parts of 24, band bit 0
Nl2 nbias pg sw2 vdd pmos_rvt l=100n nfin=4 m=4 $ four parts of 24, band bit 1
Nl3 nbias pg sw3 vdd pmos_rvt l=100n nfin=4 m=8 $ eight parts of 24, band bit 2

* nbias diode at the down units' current density, three units in band 0
Ndn nbias nbias vss vss nmos_rvt l=100n nfin=2 m=24 $ 24 eighths of a down unit, l matched

* pbias at an eighth of a unit, since the matched pump makes its own up bias
Nmn1 pbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Nps sp vss vdd vdd pmos_rvt l=20n nfin=48 $ the landed source drop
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
Cw_sp sp vss {cwire}
Cw_sw0 sw0 vss {cwire}
Cw_sw1 sw1 vss {cwire}
Cw_sw2 sw2 vss {cwire}
Cw_sw3 sw3 vss {cwire}
.ends bias_banded
