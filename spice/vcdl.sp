* Eight-stage delay line
.subckt vcdl in out tap2 tap4 vctrl b0 b1 b2 vdd vss
Xs1 in n1 vctrl b0 b1 b2 vdd vss vcdl_stage
Xs2 n1 n2 vctrl b0 b1 b2 vdd vss vcdl_stage
Xs3 n2 n3 vctrl b0 b1 b2 vdd vss vcdl_stage
Xs4 n3 n4 vctrl b0 b1 b2 vdd vss vcdl_stage
Xs5 n4 n5 vctrl b0 b1 b2 vdd vss vcdl_stage
Xs6 n5 n6 vctrl b0 b1 b2 vdd vss vcdl_stage
Xs7 n6 n7 vctrl b0 b1 b2 vdd vss vcdl_stage
Xs8 n7 out vctrl b0 b1 b2 vdd vss vcdl_stage

* tap buffers
* Each tap is buffered so that the sampler behind it never loads the line. The buffer's input is
* two fins of gate, about 0.1 fF against the 8 fF or more of a stage node.
Np2a tap2_n n2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, light load on the stage
Nn2a tap2_n n2 vss vss nmos_rvt l=20n nfin=1 $ minimum, light load on the stage
Np2b tap2 tap2_n vdd vdd pmos_rvt l=20n nfin=2 $ drives the sampler and its wire
Nn2b tap2 tap2_n vss vss nmos_rvt l=20n nfin=2 $ drives the sampler and its wire
Np4a tap4_n n4 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, light load on the stage
Nn4a tap4_n n4 vss vss nmos_rvt l=20n nfin=1 $ minimum, light load on the stage
Np4b tap4 tap4_n vdd vdd pmos_rvt l=20n nfin=2 $ drives the sampler and its wire
Nn4b tap4 tap4_n vss vss nmos_rvt l=20n nfin=2 $ drives the sampler and its wire

Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_n7 n7 vss {cwire}
Cw_tap2_n tap2_n vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap4_n tap4_n vss {cwire}
Cw_tap4 tap4 vss {cwire}
.ends
