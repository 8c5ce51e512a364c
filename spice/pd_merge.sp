* Detector output merge and drivers
.subckt pd_merge pet_up_n pet_dn_n net_up_n net_dn_n up dn vdd vss

* merge the up pulses of both detectors
Npu1 upm pet_up_n vdd vdd pmos_rvt l=20n nfin=2 $ one input pulls up alone
Npu2 upm net_up_n vdd vdd pmos_rvt l=20n nfin=2 $ one input pulls up alone
Nnu1 upm pet_up_n mu vss nmos_rvt l=20n nfin=3 $ series pair matched to the pull-up
Nnu2 mu net_up_n vss vss nmos_rvt l=20n nfin=3 $ series pair matched to the pull-up

* drive the up switches
Npu3 upb upm vdd vdd pmos_rvt l=20n nfin=2 $ taper of about 2
Nnu3 upb upm vss vss nmos_rvt l=20n nfin=2 $ taper of about 2
Npu4 up upb vdd vdd pmos_rvt l=20n nfin=4 $ drives the pump switches and their wire
Nnu4 up upb vss vss nmos_rvt l=20n nfin=4 $ drives the pump switches and their wire

* merge the down pulses, same as up
Npd1 dnm pet_dn_n vdd vdd pmos_rvt l=20n nfin=2 $ matched to the up path
Npd2 dnm net_dn_n vdd vdd pmos_rvt l=20n nfin=2 $ matched to the up path
Nnd1 dnm pet_dn_n md vss nmos_rvt l=20n nfin=3 $ matched to the up path
Nnd2 md net_dn_n vss vss nmos_rvt l=20n nfin=3 $ matched to the up path

* drive the down switches
Npd3 dnb dnm vdd vdd pmos_rvt l=20n nfin=2 $ matched to the up path
Nnd3 dnb dnm vss vss nmos_rvt l=20n nfin=2 $ matched to the up path
Npd4 dn dnb vdd vdd pmos_rvt l=20n nfin=4 $ matched to the up path
Nnd4 dn dnb vss vss nmos_rvt l=20n nfin=4 $ matched to the up path

* wire load
Cw_upm upm vss {cwire}
Cw_mu mu vss {cwire}
Cw_upb upb vss {cwire}
Cw_dnm dnm vss {cwire}
Cw_md md vss {cwire}
Cw_dnb dnb vss {cwire}
.ends pd_merge
