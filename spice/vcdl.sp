* Eight-stage delay line
.subckt vcdl in out tap2 tap4 vctrl b0 b1 b2 vdd vss
Xs1 in n1 vctrl b0 b1 b2 vdd vss vcdl_stage
Xs2 n1 tap2 vctrl b0 b1 b2 vdd vss vcdl_stage
Xs3 tap2 n3 vctrl b0 b1 b2 vdd vss vcdl_stage
Xs4 n3 tap4 vctrl b0 b1 b2 vdd vss vcdl_stage
Xs5 tap4 n5 vctrl b0 b1 b2 vdd vss vcdl_stage
Xs6 n5 n6 vctrl b0 b1 b2 vdd vss vcdl_stage
Xs7 n6 n7 vctrl b0 b1 b2 vdd vss vcdl_stage
Xs8 n7 out vctrl b0 b1 b2 vdd vss vcdl_stage
Cw_n1 n1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_tap4 tap4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_n7 n7 vss {cwire}
.ends
