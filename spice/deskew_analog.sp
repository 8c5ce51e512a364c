* Deskew DLL analog top
.subckt deskew_analog ref_in spine band0 band1 band2 pre_s pre_l pre_m pump_en arm trial spine_en clk_div
+ win_hi win_lo in_fine in_coarse ref_ok harm vdd vss

* receivers
* The detector's two inputs must carry equal loads, or the receivers' delays no longer cancel and
* the spine settles late. The line and the reference-domain blocks take their own receiver.
Xrx_ref ref_in ref vdd vss rx
Xrx_fb spine fb vdd vss rx
Xrx_line ref_in ref_line vdd vss rx

* delay line and spine driver
Xline ref_line line tap2 tap4 vctrl band0 band1 band2 vdd vss vcdl
Xbuf line spine_en spine gate_on vdd vss obuf

* detector, pump and loop filter
Xdet ref fb arm trial gate_on up dn vdd vss det_pd
Xpump up dn pump_en band0 band1 band2 vctrl nbias pbias vdd vss cp
Xfilter vctrl pre_s pre_l pre_m vpre_s vpre_l vpre_m vdd vss lf

* bias and levels
Xbias nbias pbias vpre_s vpre_l vpre_m vth_hi vth_lo vth_lm vdd vss bias

* monitors for the logic
Xwindow vctrl vth_hi vth_lo vth_lm trial clk_div win_hi win_lo vdd vss wcomp
Xlock ref fb tap2 tap4 in_fine in_coarse harm vdd vss lockdet
Xrefmon ref_line ref_ok vdd vss refmon
Xdiv ref_line clk_div vdd vss div8

* wire loads
Cw_ref ref vss {cwire}
Cw_fb fb vss {cwire}
Cw_ref_line ref_line vss {cwire}
Cw_line line vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_up up vss {cwire}
Cw_dn dn vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_vpre_s vpre_s vss {cwire}
Cw_vpre_l vpre_l vss {cwire}
Cw_vpre_m vpre_m vss {cwire}
Cw_vth_hi vth_hi vss {cwire}
Cw_vth_lo vth_lo vss {cwire}
Cw_vth_lm vth_lm vss {cwire}
Cw_gate_on gate_on vss {cwire}
.ends deskew_analog
