* Positive-edge TSPC phase detector
.subckt pet_pd ref fb up_n dn_n rst vdd vss

* arm the up side while ref is low
Npu1 pu1 ref vdd vdd pmos_lvt l=20n nfin=2 $ precharges xu within half a period
Npu2 pu2 ru pu1 vdd pmos_lvt l=20n nfin=2 $ blocks the precharge in the reset pulse
Npu3 xu rst pu2 vdd pmos_lvt l=20n nfin=2 $ next to xu so that a release charges it at once
Nnu1 xu ru vss vss nmos_lvt l=20n nfin=2 $ clears xu inside the reset pulse
Nnu2 xu rst vss vss nmos_lvt l=20n nfin=2 $ holds xu low in reset, not timed

* Fire up_n on the rising ref edge. The pull-down is strong so that the later side's
* output reaches vss before its reset, because a partly swung output ends its pulse
* early and steepens the transfer near zero error.
Npu4 up_n xu vdd vdd pmos_lvt l=20n nfin=4 $ ends the pulse, and holds up_n against the stack charge shared onto xu at a release
Nnu3 up_n ref ou vss nmos_lvt l=20n nfin=6 $ late input next to the output, full swing within the overlap
Nnu4 ou xu vss vss nmos_lvt l=20n nfin=6 $ same as the ref device

* arm the down side while fb is low
Npd1 pd1 fb vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the up side
Npd2 pd2 rd pd1 vdd pmos_lvt l=20n nfin=2 $ mirror of the up side
Npd3 xd rst pd2 vdd pmos_lvt l=20n nfin=2 $ mirror of the up side
Nnd1 xd rd vss vss nmos_lvt l=20n nfin=2 $ mirror of the up side
Nnd2 xd rst vss vss nmos_lvt l=20n nfin=2 $ mirror of the up side

* fire dn_n on the rising fb edge
Npd4 dn_n xd vdd vdd pmos_lvt l=20n nfin=4 $ mirror of the up side
Nnd3 dn_n fb od vss nmos_lvt l=20n nfin=6 $ mirror of the up side
Nnd4 od xd vss vss nmos_lvt l=20n nfin=6 $ mirror of the up side

* reset each side from its own gate
Npr1 r1 up_n vdd vdd pmos_lvt l=20n nfin=3 $ series pull-up, sets the overlap
Npr2 ru dn_n r1 vdd pmos_lvt l=20n nfin=3 $ series pull-up, sets the overlap
Nnr1 ru up_n vss vss nmos_lvt l=20n nfin=2 $ ends the reset, not critical
Nnr2 ru dn_n vss vss nmos_lvt l=20n nfin=2 $ ends the reset, not critical
Npr3 r2 dn_n vdd vdd pmos_lvt l=20n nfin=3 $ mirror of the up reset
Npr4 rd up_n r2 vdd pmos_lvt l=20n nfin=3 $ mirror of the up reset
Nnr3 rd dn_n vss vss nmos_lvt l=20n nfin=2 $ mirror of the up reset
Nnr4 rd up_n vss vss nmos_lvt l=20n nfin=2 $ mirror of the up reset

* wire load
Cw_pu1 pu1 vss {cwire}
Cw_pu2 pu2 vss {cwire}
Cw_xu xu vss {cwire}
Cw_ou ou vss {cwire}
Cw_pd1 pd1 vss {cwire}
Cw_pd2 pd2 vss {cwire}
Cw_xd xd vss {cwire}
Cw_od od vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_ru ru vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_rd rd vss {cwire}
.ends pet_pd
