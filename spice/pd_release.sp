* Detector release in the reference domain
.subckt pd_release ref arm trial gate_on rst_pet rst_net vdd vss

* invert the reference
Npi refb ref vdd vdd pmos_lvt l=20n nfin=3 $ fast edge for the release gate, lvt for a short release delay
Nni refb ref vss vss nmos_lvt l=20n nfin=3 $ fast edge for the release gate, lvt for a short release delay

* sample arm on rising ref, master
Npa1 a1 arm vdd vdd pmos_rvt l=20n nfin=2 $ not timed, half a period to settle
Npa2 m1 ref a1 vdd pmos_rvt l=20n nfin=2 $ open while ref is low
Nna2 m1 refb b1 vss nmos_rvt l=20n nfin=2 $ open while ref is low
Nna1 b1 arm vss vss nmos_rvt l=20n nfin=2 $ not timed, half a period to settle

* slave
Npa3 a2 m1 vdd vdd pmos_rvt l=20n nfin=2 $ not timed, half a period to settle
Npa4 armed refb a2 vdd pmos_rvt l=20n nfin=2 $ open while ref is high
Nna4 armed ref b2 vss nmos_rvt l=20n nfin=2 $ open while ref is high
Nna3 b2 m1 vss vss nmos_rvt l=20n nfin=2 $ not timed, half a period to settle

* release the PET on falling ref and hold it released until disarmed
Nnp1 rst_pet refb p1 vss nmos_lvt l=20n nfin=3 $ release edge, lvt and 3 fins against the series pair
Nnp2 rst_pet kp p1 vss nmos_lvt l=20n nfin=2 $ keeps the release
Nnp3 p1 armed vss vss nmos_lvt l=20n nfin=3 $ release edge, 3 fins against the series pair
Npp1 rst_pet armed vdd vdd pmos_lvt l=20n nfin=2 $ disarm, not timed
Npp2 p2 refb vdd vdd pmos_lvt l=20n nfin=2 $ holds reset before the release
Npp3 rst_pet kp p2 vdd pmos_lvt l=20n nfin=2 $ holds reset before the release
Npk1 kp rst_pet vdd vdd pmos_lvt l=20n nfin=2 $ feedback only
Nnk1 kp rst_pet vss vss nmos_lvt l=20n nfin=2 $ feedback only

* release the NET on the next rising ref and hold it released
Nnn1 rst_net ref n1 vss nmos_lvt l=20n nfin=3 $ release edge, 3 fins against the series pair
Nnn2 rst_net kn n1 vss nmos_lvt l=20n nfin=2 $ keeps the release
Nnn3 n1 kp vss vss nmos_lvt l=20n nfin=3 $ release edge, 3 fins against the series pair
Npn1 rst_net kp vdd vdd pmos_lvt l=20n nfin=2 $ disarm, not timed
Npn2 n2 ref vdd vdd pmos_lvt l=20n nfin=2 $ holds reset before the release
Npn3 rst_net kn n2 vdd pmos_lvt l=20n nfin=2 $ holds reset before the release
Npk2 kn rst_net vdd vdd pmos_lvt l=20n nfin=2 $ feedback only
Nnk2 kn rst_net vss vss nmos_lvt l=20n nfin=2 $ feedback only

* wire load
Cw_refb refb vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_armed armed vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_kp kp vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_kn kn vss {cwire}
.ends pd_release
