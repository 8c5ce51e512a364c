* Clock input receiver
.subckt rx in out vdd vss

* Repeat every device, because the reference and feedback receivers' delay difference goes
* straight into the static phase error. Four first-stage fins still load 50 ohm with under 1 fF.
Np1_1 mid in vdd vdd pmos_rvt l=20n nfin=1 $ repeated for matching, small gate on 50 ohm
Np1_2 mid in vdd vdd pmos_rvt l=20n nfin=1 $ repeated for matching, small gate on 50 ohm
Np1_3 mid in vdd vdd pmos_rvt l=20n nfin=1 $ repeated for matching, small gate on 50 ohm
Np1_4 mid in vdd vdd pmos_rvt l=20n nfin=1 $ repeated for matching, small gate on 50 ohm
Nn1_1 mid in vss vss nmos_rvt l=20n nfin=1 $ matches the PMOS, trip point near vdd/2
Nn1_2 mid in vss vss nmos_rvt l=20n nfin=1 $ matches the PMOS, trip point near vdd/2
Nn1_3 mid in vss vss nmos_rvt l=20n nfin=1 $ matches the PMOS, trip point near vdd/2
Nn1_4 mid in vss vss nmos_rvt l=20n nfin=1 $ matches the PMOS, trip point near vdd/2
Np2_1 out mid vdd vdd pmos_rvt l=20n nfin=1 $ three fins in all drive the line input or the detector
Np2_2 out mid vdd vdd pmos_rvt l=20n nfin=1 $ three fins in all drive the line input or the detector
Np2_3 out mid vdd vdd pmos_rvt l=20n nfin=1 $ three fins in all drive the line input or the detector
Nn2_1 out mid vss vss nmos_rvt l=20n nfin=1 $ three fins in all drive the line input or the detector
Nn2_2 out mid vss vss nmos_rvt l=20n nfin=1 $ three fins in all drive the line input or the detector
Nn2_3 out mid vss vss nmos_rvt l=20n nfin=1 $ three fins in all drive the line input or the detector
Cw_mid mid vss {cwire}
.ends
