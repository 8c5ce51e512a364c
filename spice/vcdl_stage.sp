* Starved delay stage with load bands
.subckt vcdl_stage in out vctrl b0 b1 b2 vdd vss
* Every device of 15 mV sigma_vt whatever its size, so the devices that set an edge's time are
* repeated, never widened: n repeats average their threshold errors by sqrt(n). One footer's error
* moves one edge of the line alone and splits the spine's rising and falling edges (duty).
Nup1 out in vdd vdd pmos_rvt l=20n nfin=1 $ unstarved rise, faster than the fall so the window moves a large share of the delay; two repeats
Nup2 out in vdd vdd pmos_rvt l=20n nfin=1 $ second repeat of the rise
Ndn1 out in foot vss nmos_rvt l=20n nfin=1 $ in series with the footers, which set the fall; four repeats
Ndn2 out in foot vss nmos_rvt l=20n nfin=1 $ second repeat
Ndn3 out in foot vss nmos_rvt l=20n nfin=1 $ third repeat
Ndn4 out in foot vss nmos_rvt l=20n nfin=1 $ fourth repeat

* footers
Nstarve1 foot vctrl vss vss nmos_lvt l=40n nfin=1 $ near threshold at vth_lo, so vctrl = 0 adds little delay. Long for flicker. Six repeats of one fin: in weak inversion one device's current moves by 45% per sigma
Nstarve2 foot vctrl vss vss nmos_lvt l=40n nfin=1 $ repeat 2 of six
Nstarve3 foot vctrl vss vss nmos_lvt l=40n nfin=1 $ repeat 3 of six
Nstarve4 foot vctrl vss vss nmos_lvt l=40n nfin=1 $ repeat 4 of six
Nstarve5 foot vctrl vss vss nmos_lvt l=40n nfin=1 $ repeat 5 of six
Nstarve6 foot vctrl vss vss nmos_lvt l=40n nfin=1 $ repeat 6 of six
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
