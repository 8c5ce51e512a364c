* Loop filter with preset drivers
.subckt lf vctrl pre_s pre_l pre_m vpre_s vpre_l vpre_m vdd vss

* 1.7 pF puts the loop gain at tt near pi/20; the model measured 0.121 with 2.2 pF
Clf vctrl vss {cscale*1.7p}

* invert the preset pulses
Nisp psn pre_s vdd vdd pmos_rvt l=20n nfin=2 $ drives the enable gates
Nisn psn pre_s vss vss nmos_rvt l=20n nfin=2 $ drives the enable gates
Nilp pln pre_l vdd vdd pmos_rvt l=20n nfin=2 $ drives the enable gates
Niln pln pre_l vss vss nmos_rvt l=20n nfin=2 $ drives the enable gates
Nimp pmn pre_m vdd vdd pmos_rvt l=20n nfin=2 $ drives the enable gates
Nimn pmn pre_m vss vss nmos_rvt l=20n nfin=2 $ drives the enable gates

* Each driver is a five-transistor amplifier that runs only during its preset, with the
* feedback taken at vctrl, so the output switches sit inside the loop. Its output is split
* into a pull-up and a pull-down node, each reaching vctrl through its own switch.

* short-end driver, n input for the upper level
Nst ts pre_s vss vss nmos_lvt l=20n nfin=80 $ tail switch, sets the slew current
Nsa as vpre_s ts vss nmos_slvt l=20n nfin=40 $ gm for a 0.3 ns time constant on 1 pF
Nsb ons vctrl ts vss nmos_slvt l=20n nfin=40 $ matched to the level side
Nsd as as vdd vdd pmos_slvt l=20n nfin=176 $ sized so that the diode sits near the preset level, for a small offset
Nso ops as vdd vdd pmos_slvt l=20n nfin=176 $ mirror output
Nsu vctrl psn ops vdd pmos_lvt l=20n nfin=32 $ pull-up switch
Nsl vctrl pre_s ons vss nmos_lvt l=20n nfin=32 $ pull-down switch
* Park the split nodes beyond vctrl when off, which reverse-biases both switches.
Nsup ops psn vss vss nmos_rvt l=20n nfin=1 $ parks the pull-up node at vss
Nsdn ons pre_s vdd vdd pmos_rvt l=20n nfin=1 $ parks the pull-down node at vdd
Nsof as pre_s vdd vdd pmos_rvt l=20n nfin=1 $ shuts the mirror off
Nsts ts pre_s vdd vdd pmos_rvt l=20n nfin=1 $ parks the tail so that no node floats

* long-end driver, p input for the lower level
Nlt tl pln vdd vdd pmos_lvt l=20n nfin=160 $ tail switch, sets the slew current
Nla al vpre_l tl vdd pmos_slvt l=20n nfin=80 $ gm for a 0.3 ns time constant on 1 pF
Nlb opl vctrl tl vdd pmos_slvt l=20n nfin=80 $ matched to the level side
Nld al al vss vss nmos_slvt l=20n nfin=40 $ sized so that the diode sits near the preset level, for a small offset
Nlo onl al vss vss nmos_slvt l=20n nfin=40 $ mirror output
Nlu vctrl pln opl vdd pmos_lvt l=20n nfin=48 $ pull-up switch
Nll vctrl pre_l onl vss nmos_lvt l=20n nfin=48 $ pull-down switch
Nlup opl pln vss vss nmos_rvt l=20n nfin=1 $ parks the pull-up node at vss
Nldn onl pre_l vdd vdd pmos_rvt l=20n nfin=1 $ parks the pull-down node at vdd
Nlof al pln vss vss nmos_rvt l=20n nfin=1 $ shuts the mirror off
Nltl tl pln vss vss nmos_rvt l=20n nfin=1 $ parks the tail so that no node floats

* middle driver for band steps, n input as at the short end
Nmt tm pre_m vss vss nmos_lvt l=20n nfin=80 $ tail switch, sets the slew current
Nma am vpre_m tm vss nmos_slvt l=20n nfin=40 $ gm for a 0.3 ns time constant on 1 pF
Nmb onm vctrl tm vss nmos_slvt l=20n nfin=40 $ matched to the level side
Nmd am am vdd vdd pmos_slvt l=20n nfin=56 $ fewer fins than at the short end, so that the diode sits near the lower level; 40 left it 5.6 mV low at tt
Nmo opm am vdd vdd pmos_slvt l=20n nfin=56 $ mirror output
Nmu vctrl pmn opm vdd pmos_lvt l=20n nfin=32 $ pull-up switch, as small as at the short end for leakage
Nml vctrl pre_m onm vss nmos_lvt l=20n nfin=32 $ pull-down switch, as small as at the short end for leakage
Nmup opm pmn vss vss nmos_rvt l=20n nfin=1 $ parks the pull-up node at vss
Nmdn onm pre_m vdd vdd pmos_rvt l=20n nfin=1 $ parks the pull-down node at vdd
Nmof am pre_m vdd vdd pmos_rvt l=20n nfin=1 $ shuts the mirror off
Nmts tm pre_m vdd vdd pmos_rvt l=20n nfin=1 $ parks the tail so that no node floats

* wire load
Cw_psn psn vss {cwire}
Cw_pln pln vss {cwire}
Cw_ts ts vss {cwire}
Cw_as as vss {cwire}
Cw_ops ops vss {cwire}
Cw_ons ons vss {cwire}
Cw_tl tl vss {cwire}
Cw_al al vss {cwire}
Cw_opl opl vss {cwire}
Cw_onl onl vss {cwire}
Cw_pmn pmn vss {cwire}
Cw_tm tm vss {cwire}
Cw_am am vss {cwire}
Cw_opm opm vss {cwire}
Cw_onm onm vss {cwire}
.ends lf
