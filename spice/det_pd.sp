* Dual-edge phase detector
.subckt det_pd ref fb arm trial gate_on up dn vdd vss
Xrelease ref arm trial gate_on rst_pet rst_net vdd vss pd_release
Xpet ref fb pet_up_n pet_dn_n rst_pet vdd vss pet_pd
Xnet ref fb net_up_n net_dn_n rst_net vdd vss net_pd
Xmerge pet_up_n pet_dn_n net_up_n net_dn_n up dn vdd vss pd_merge

* wire load
Cw_rst_pet rst_pet vss {cwire}
Cw_rst_net rst_net vss {cwire}
Cw_pet_up_n pet_up_n vss {cwire}
Cw_pet_dn_n pet_dn_n vss {cwire}
Cw_net_up_n net_up_n vss {cwire}
Cw_net_dn_n net_dn_n vss {cwire}
.ends det_pd
