* TSPC divide-by-8
.subckt div8 in out vdd vss

* stage 1, toggles on rising in
Nm1p1 n1a q1 vdd vdd pmos_rvt l=20n nfin=1 $ first stage at 3.2 GHz, minimum keeps the load on ref small
Nm1p2 x1 in n1a vdd pmos_rvt l=20n nfin=1 $ minimum
Nm1n3 x1 q1 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nm1p4 y1 in vdd vdd pmos_rvt l=20n nfin=1 $ precharge within 150 ps at ss
Nm1n5 y1 x1 n1b vss nmos_rvt l=20n nfin=1 $ minimum
Nm1n6 n1b in vss vss nmos_rvt l=20n nfin=1 $ minimum
Nm1p7 q1 y1 vdd vdd pmos_rvt l=20n nfin=1 $ drives stage 2 clock and own feedback
Nm1n8 q1 in n1c vss nmos_rvt l=20n nfin=1 $ minimum
Nm1n9 n1c y1 vss vss nmos_rvt l=20n nfin=1 $ minimum

* stage 2, toggles on rising q1
Nm2p1 n2a q2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nm2p2 x2 q1 n2a vdd pmos_rvt l=20n nfin=1 $ minimum
Nm2n3 x2 q2 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nm2p4 y2 q1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nm2n5 y2 x2 n2b vss nmos_rvt l=20n nfin=1 $ minimum
Nm2n6 n2b q1 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nm2p7 q2 y2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nm2n8 q2 q1 n2c vss nmos_rvt l=20n nfin=1 $ minimum
Nm2n9 n2c y2 vss vss nmos_rvt l=20n nfin=1 $ minimum

* stage 3, toggles on rising q2
Nm3p1 n3a q3 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nm3p2 x3 q2 n3a vdd pmos_rvt l=20n nfin=1 $ minimum
Nm3n3 x3 q3 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nm3p4 y3 q2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nm3n5 y3 x3 n3b vss nmos_rvt l=20n nfin=1 $ minimum
Nm3n6 n3b q2 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nm3p7 q3 y3 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nm3n8 q3 q2 n3c vss nmos_rvt l=20n nfin=1 $ minimum
Nm3n9 n3c y3 vss vss nmos_rvt l=20n nfin=1 $ minimum

* buffer to the logic clock root
Nbp1 q3b q3 vdd vdd pmos_rvt l=20n nfin=1 $ isolates the dynamic node q3
Nbn1 q3b q3 vss vss nmos_rvt l=20n nfin=1 $ isolates the dynamic node q3
Nbp2 out q3b vdd vdd pmos_rvt l=20n nfin=2 $ drives the clock root, about 2 fF
Nbn2 out q3b vss vss nmos_rvt l=20n nfin=2 $ drives the clock root, about 2 fF

* wire load
Cw_n1a n1a vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_n1b n1b vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_n1c n1c vss {cwire}
Cw_n2a n2a vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_n2b n2b vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_n2c n2c vss {cwire}
Cw_n3a n3a vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_n3b n3b vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_n3c n3c vss {cwire}
Cw_q3b q3b vss {cwire}
.ends
