* Clock input receiver
.subckt rx in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=1 $ smallest gate, 50 ohm keeps the 15 ps edge
Nn1 mid in vss vss nmos_rvt l=20n nfin=1 $ matches the PMOS, trip point near vdd/2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=3 $ drives the line input and the detector
Nn2 out mid vss vss nmos_rvt l=20n nfin=3 $ drives the line input and the detector
Cw_mid mid vss {cwire}
.ends
