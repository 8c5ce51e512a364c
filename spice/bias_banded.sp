* Band-scaled pump bias and window levels
.subckt bias_banded b0 b1 b2 nbias pbias vpre_s vpre_l vpre_m vth_hi vth_lo vth_lm vdd vss

* beta multiplier, every device repeated four times for matching
Nbp1_1 pg pg vdd vdd pmos_rvt l=100n nfin=2 $ long for mirror accuracy
Nbp1_2 pg pg vdd vdd pmos_rvt l=100n nfin=2 $ long for mirror accuracy
Nbp1_3 pg pg vdd vdd pmos_rvt l=100n nfin=2 $ long for mirror accuracy
Nbp1_4 pg pg vdd vdd pmos_rvt l=100n nfin=2 $ long for mirror accuracy
Nbp2_1 na pg vdd vdd pmos_rvt l=100n nfin=2 $ same as the diode
Nbp2_2 na pg vdd vdd pmos_rvt l=100n nfin=2 $ same as the diode
Nbp2_3 na pg vdd vdd pmos_rvt l=100n nfin=2 $ same as the diode
Nbp2_4 na pg vdd vdd pmos_rvt l=100n nfin=2 $ same as the diode
Nbn1_1 na na vss vss nmos_rvt l=20n nfin=1 $ unit side of the 1:8 pair
Nbn1_2 na na vss vss nmos_rvt l=20n nfin=1 $ unit side of the 1:8 pair
Nbn1_3 na na vss vss nmos_rvt l=20n nfin=1 $ unit side of the 1:8 pair
Nbn1_4 na na vss vss nmos_rvt l=20n nfin=1 $ unit side of the 1:8 pair
Nbn2_1 pg na rs vss nmos_rvt l=20n nfin=8 $ eight times the unit side
Nbn2_2 pg na rs vss nmos_rvt l=20n nfin=8 $ eight times the unit side
Nbn2_3 pg na rs vss nmos_rvt l=20n nfin=8 $ eight times the unit side
Nbn2_4 pg na rs vss nmos_rvt l=20n nfin=8 $ eight times the unit side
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
Nl0_1 nbias pg sw0 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl0_2 nbias pg sw0 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl0_3 nbias pg sw0 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl0_4 nbias pg sw0 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl0_5 nbias pg sw0 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl0_6 nbias pg sw0 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl0_7 nbias pg sw0 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl0_8 nbias pg sw0 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl0_9 nbias pg sw0 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl0_10 nbias pg sw0 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl1_1 nbias pg sw1 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl1_2 nbias pg sw1 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl2_1 nbias pg sw2 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl2_2 nbias pg sw2 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl2_3 nbias pg sw2 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl2_4 nbias pg sw2 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl3_1 nbias pg sw3 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl3_2 nbias pg sw3 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl3_3 nbias pg sw3 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl3_4 nbias pg sw3 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl3_5 nbias pg sw3 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl3_6 nbias pg sw3 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl3_7 nbias pg sw3 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24
Nl3_8 nbias pg sw3 vdd pmos_rvt l=100n nfin=4 $ half the core current, one part of 24

* nbias diode at the down units' current density, three units in band 0
Ndn1 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn2 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn3 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn4 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn5 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn6 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn7 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn8 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn9 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn10 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn11 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn12 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn13 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn14 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn15 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn16 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn17 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn18 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn19 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn20 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn21 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn22 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn23 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Ndn24 nbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched

* pbias at an eighth of a unit, since the matched pump makes its own up bias
Nmn1 pbias nbias vss vss nmos_rvt l=100n nfin=2 $ an eighth of a down unit, l matched
Nps sp vss vdd vdd pmos_rvt l=20n nfin=48 $ the landed source drop
Ndp1 pbias pbias sp vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, l matched
Ndp2 pbias pbias sp vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, l matched
Ndp3 pbias pbias sp vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, l matched
Ndp4 pbias pbias sp vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, l matched
Ndp5 pbias pbias sp vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, l matched
Ndp6 pbias pbias sp vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, l matched
Ndp7 pbias pbias sp vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, l matched
Ndp8 pbias pbias sp vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, l matched
Ndp9 pbias pbias sp vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, l matched
Ndp10 pbias pbias sp vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, l matched
Ndp11 pbias pbias sp vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, l matched
Ndp12 pbias pbias sp vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, l matched

* window and preset levels from one divider of vdd
* shares of vdd: vth_hi 0.64, vpre_s 0.60, vpre_m 0.50, vpre_l 0.40, vth_lm 0.36, vth_lo 0.32
Rd1 vdd vth_hi {rscale*126k}
Rd2 vth_hi vpre_s {rscale*14k}
* Split the 70k halfway between the presets, so the other taps keep their shares.
Rd3 vpre_s vpre_m {rscale*35k}
Rd7 vpre_m vpre_l {rscale*35k}
Rd4 vpre_l vth_lm {rscale*14k}
Rd6 vth_lm vth_lo {rscale*14k}
Rd5 vth_lo vss {rscale*112k}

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
