* Starved delay stage with load bands
.subckt vcdl_stage in out vctrl b0 b1 b2 vdd vss
Nup out in vdd vdd pmos_rvt l=20n nfin=2 $ unstarved rise, faster than the fall so the window moves a large share of the delay
Ndn out in foot vss nmos_rvt l=20n nfin=4 $ in series with the footers, which set the fall

* footers
Nstarve foot vctrl vss vss nmos_lvt l=40n nfin=6 $ near threshold at vth_lo, so vctrl = 0 adds little delay. Long for flicker
Nkeep foot vdd vss vss nmos_rvt l=40n nfin=1 $ always on, carries the fall at vctrl = 0

* base load
* Sets band 0 near 290 ps at ss. Fixed load also shrinks each band step against the band's own
* span, which keeps the overlap at ss, where the step grows faster than the span.
Cfix out vss {cscale*0.15f}

* load bands
* The switches sit at the bottom plates, where an off plate rests at vss. Behind a top-plate
* switch it rests at a level set by leakage alone, and the operating point fails to converge.
Nsw0 plate0 b0 vss vss nmos_lvt l=20n nfin=1 $ one per unit cap, low Vt for a short on resistance
Csw0 out plate0 {cscale*0.82f}
Nsw1a plate1a b1 vss vss nmos_lvt l=20n nfin=1 $ one unit cap each
Csw1a out plate1a {cscale*0.82f}
Nsw1b plate1b b1 vss vss nmos_lvt l=20n nfin=1 $ one unit cap each
Csw1b out plate1b {cscale*0.82f}
Nsw2a plate2a b2 vss vss nmos_lvt l=20n nfin=1 $ one unit cap each
Csw2a out plate2a {cscale*0.82f}
Nsw2b plate2b b2 vss vss nmos_lvt l=20n nfin=1 $ one unit cap each
Csw2b out plate2b {cscale*0.82f}
Nsw2c plate2c b2 vss vss nmos_lvt l=20n nfin=1 $ one unit cap each
Csw2c out plate2c {cscale*0.82f}
Nsw2d plate2d b2 vss vss nmos_lvt l=20n nfin=1 $ one unit cap each
Csw2d out plate2d {cscale*0.82f}

Cw_foot foot vss {cwire}
Cw_plate0 plate0 vss {cwire}
Cw_plate1a plate1a vss {cwire}
Cw_plate1b plate1b vss {cwire}
Cw_plate2a plate2a vss {cwire}
Cw_plate2b plate2b vss {cwire}
Cw_plate2c plate2c vss {cwire}
Cw_plate2d plate2d vss {cwire}
.ends
