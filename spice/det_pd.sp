* Dual-edge phase detector
.subckt det_pd ref fb arm trial gate_on up dn vdd vss
Xrelease ref arm trial gate_on rst_pet rst_net vdd vss pd_release
Xpet ref fb pet_up_n pet_dn_n rst_pet vdd vss pet_pd
Xnet ref fb net_up_n net_dn_n rst_net vdd vss net_pd
Xmerge pet_up_n pet_dn_n net_up_n net_dn_n up dn vdd vss pd_merge

* fb load matching the release's gates on ref
* The release hangs 23 fins of gate on ref alone. Unmatched, they delay ref behind fb at the
* receivers and put the detector-and-pump zero 7 ps late at ss; these gates give fb the same devices.
Nfbn1 vss fb vss vss nmos_rvt l=20n nfin=4 $ the release's regular-threshold NMOS gates on ref
Nfbn2 vss fb vss vss nmos_lvt l=20n nfin=9 $ its low-threshold NMOS gates
Nfbp1 vdd fb vdd vdd pmos_rvt l=20n nfin=4 $ its regular-threshold PMOS gates
Nfbp2 vdd fb vdd vdd pmos_lvt l=20n nfin=6 $ its low-threshold PMOS gates

* wire load
Cw_rst_pet rst_pet vss {cwire}
Cw_rst_net rst_net vss {cwire}
Cw_pet_up_n pet_up_n vss {cwire}
Cw_pet_dn_n pet_dn_n vss {cwire}
Cw_net_up_n net_up_n vss {cwire}
Cw_net_dn_n net_dn_n vss {cwire}
.ends det_pd
