* Reference activity monitor
.subckt refmon ref ref_ok vdd vss

* low-side timer, charged while ref is low
Nlop idle_lo vss vdd vdd pmos_rvt l=500n nfin=1 $ long channel gives about 2 uA, trips 3 ns after the last edge at tt
Nlon idle_lo ref vss vss nmos_rvt l=20n nfin=1 $ clears 20 fF within one high half-cycle
Clo idle_lo vss {20f*cscale}

* high-side timer, discharged while ref is high
Nhin idle_hi vdd vss vss nmos_rvt l=800n nfin=1 $ long channel matches the low-side current
Nhip idle_hi ref vdd vdd pmos_rvt l=20n nfin=1 $ restores 20 fF within one low half-cycle
Chi idle_hi vss {20f*cscale}

* combine and square up
Nsp stuck_hi idle_hi vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsn stuck_hi idle_hi vss vss nmos_rvt l=20n nfin=1 $ minimum
Nop1 okn1 idle_lo vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nop2 ok_raw stuck_hi okn1 vdd pmos_rvt l=20n nfin=1 $ minimum
Non1 ok_raw idle_lo vss vss nmos_rvt l=20n nfin=1 $ minimum
Non2 ok_raw stuck_hi vss vss nmos_rvt l=20n nfin=1 $ minimum
Nbp1 ok_n ok_raw vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nbn1 ok_n ok_raw vss vss nmos_rvt l=20n nfin=1 $ minimum
Nbp2 ref_ok ok_n vdd vdd pmos_rvt l=20n nfin=1 $ drives the logic input
Nbn2 ref_ok ok_n vss vss nmos_rvt l=20n nfin=1 $ drives the logic input

* wire load
Cw_idle_lo idle_lo vss {cwire}
Cw_idle_hi idle_hi vss {cwire}
Cw_stuck_hi stuck_hi vss {cwire}
Cw_okn1 okn1 vss {cwire}
Cw_ok_raw ok_raw vss {cwire}
Cw_ok_n ok_n vss {cwire}
.ends
