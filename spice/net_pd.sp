* Negative-edge TSPC phase detector
.subckt net_pd ref fb up_n dn_n rst vdd vss

* invert the release
Nprs rst_n rst vdd vdd pmos_lvt l=20n nfin=2 $ drives four reset gates in one stage
Nnrs rst_n rst vss vss nmos_lvt l=20n nfin=2 $ drives four reset gates in one stage

* arm the up side while ref is high
Nnu1 nu1 ref vss vss nmos_lvt l=20n nfin=2 $ discharges xu within half a period
Nnu2 nu2 ru_n nu1 vss nmos_lvt l=20n nfin=2 $ blocks the discharge in the reset pulse
Nnu3 xu rst_n nu2 vss nmos_lvt l=20n nfin=2 $ next to xu so that a release discharges it at once
Npu1 xu ru_n vdd vdd pmos_lvt l=20n nfin=2 $ sets xu inside the reset pulse
Npu2 xu rst_n vdd vdd pmos_lvt l=20n nfin=2 $ holds xu high in reset, not timed

* Raise up on the falling ref edge. The series pull-up is wide for the same reason as the
* positive-edge detector's pull-down, and wider still because it is PMOS.
Nnu4 up xu vss vss nmos_lvt l=20n nfin=3 $ ends the pulse
Npu3 up ref ou vdd pmos_lvt l=20n nfin=10 $ late input next to the output, full swing within the overlap
Npu4 ou xu vdd vdd pmos_lvt l=20n nfin=10 $ same as the ref device

* arm the down side while fb is high
Nnd1 nd1 fb vss vss nmos_lvt l=20n nfin=2 $ mirror of the up side
Nnd2 nd2 rd_n nd1 vss nmos_lvt l=20n nfin=2 $ mirror of the up side
Nnd3 xd rst_n nd2 vss nmos_lvt l=20n nfin=2 $ mirror of the up side
Npd1 xd rd_n vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the up side
Npd2 xd rst_n vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the up side

* raise dn on the falling fb edge
Nnd4 dn xd vss vss nmos_lvt l=20n nfin=3 $ mirror of the up side
Npd3 dn fb od vdd pmos_lvt l=20n nfin=10 $ mirror of the up side
Npd4 od xd vdd vdd pmos_lvt l=20n nfin=10 $ mirror of the up side

* reset each side from its own gate
Nnr1 r1 up vss vss nmos_lvt l=20n nfin=3 $ series pull-down, sets the overlap
Nnr2 ru_n dn r1 vss nmos_lvt l=20n nfin=3 $ series pull-down, sets the overlap
Npr1 ru_n up vdd vdd pmos_lvt l=20n nfin=2 $ ends the reset, not critical
Npr2 ru_n dn vdd vdd pmos_lvt l=20n nfin=2 $ ends the reset, not critical
Nnr3 r2 dn vss vss nmos_lvt l=20n nfin=3 $ mirror of the up reset
Nnr4 rd_n up r2 vss nmos_lvt l=20n nfin=3 $ mirror of the up reset
Npr3 rd_n dn vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the up reset
Npr4 rd_n up vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the up reset

* invert to active-low outputs
Npo1 up_n up vdd vdd pmos_lvt l=20n nfin=6 $ keeps the merge input's swing full
Nno1 up_n up vss vss nmos_lvt l=20n nfin=6 $ keeps the merge input's swing full
Npo2 dn_n dn vdd vdd pmos_lvt l=20n nfin=6 $ matches the up output
Nno2 dn_n dn vss vss nmos_lvt l=20n nfin=6 $ matches the up output

* wire load
Cw_rst_n rst_n vss {cwire}
Cw_nu1 nu1 vss {cwire}
Cw_nu2 nu2 vss {cwire}
Cw_xu xu vss {cwire}
Cw_ou ou vss {cwire}
Cw_up up vss {cwire}
Cw_nd1 nd1 vss {cwire}
Cw_nd2 nd2 vss {cwire}
Cw_xd xd vss {cwire}
Cw_od od vss {cwire}
Cw_dn dn vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_ru_n ru_n vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_rd_n rd_n vss {cwire}
.ends net_pd
