* Clock input receiver
.subckt rx in out vdd vss

* Repeat every device, because the reference and feedback receivers' delay difference goes
* straight into the static phase error. Four first-stage fins still load 50 ohm with under 1 fF.
Np1 mid in vdd vdd pmos_rvt l=20n nfin=1 m=4 $ four in parallel for matching, small gates on 50 ohm
Nn1 mid in vss vss nmos_rvt l=20n nfin=1 m=4 $ four, as the PMOS, trip point near vdd/2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=1 m=3 $ three fins in all drive the line input or the detector
Nn2 out mid vss vss nmos_rvt l=20n nfin=1 m=3 $ three fins in all drive the line input or the detector
Cw_mid mid vss {cwire}
.ends
