* Detector release in the reference domain
.subckt pd_release ref arm trial gate_on rst_pet rst_net vdd vss

* invert the reference for the latches
Npi refb ref vdd vdd pmos_rvt l=20n nfin=1 $ light load, not timed
Nni refb ref vss vss nmos_rvt l=20n nfin=1 $ light load, not timed

* invert the reference for the falling-edge release cells
Npr refr ref vdd vdd pmos_lvt l=20n nfin=4 $ the release delay on a falling edge starts here
Nnr refr ref vss vss nmos_lvt l=20n nfin=4 $ the release delay on a falling edge starts here

* combine arm and gate_on
Nge1 en_n arm vdd vdd pmos_rvt l=20n nfin=1 $ not timed
Nge2 en_n gate_on vdd vdd pmos_rvt l=20n nfin=1 $ not timed
Nge3 en_n arm ge vss nmos_rvt l=20n nfin=2 $ series pair, twice the PMOS
Nge4 ge gate_on vss vss nmos_rvt l=20n nfin=2 $ series pair, twice the PMOS

* first synchroniser latch, open while ref is high
* arm and gate_on are asynchronous to ref. This latch regenerates while ref is low and gets
* half a period to settle before the next latch samples it, so a metastable sample is resolved
* before it reaches a release cell. It stores the enable high, so a latch that powers up low
* is disarmed.
Nl1p1 c1 en_n vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins so that a late enable still sets x1 before ref falls
Nl1p2 x1 refb c1 vdd pmos_rvt l=20n nfin=2 $ open while ref is high, with Nl1p1
Nl1n2 x1 ref c2 vss nmos_rvt l=20n nfin=1 $ open while ref is high
Nl1n1 c2 en_n vss vss nmos_rvt l=20n nfin=1 $ minimum, the enable is slow
Nl1ip x1_n x1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nl1in x1_n x1 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nl1bp x1_b x1_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum, feeds back and drives the next latch
Nl1bn x1_b x1_n vss vss nmos_rvt l=20n nfin=1 $ minimum, feeds back and drives the next latch
Nl1hn x1_b refb x1 vss nmos_rvt l=20n nfin=1 $ keeper, closed while ref is low
Nl1hp x1_b ref x1 vdd pmos_rvt l=20n nfin=1 $ keeper, closed while ref is low

* second latch, open while ref is low
Npa1 a1 x1_b vdd vdd pmos_rvt l=20n nfin=2 $ not timed, half a period to settle
Npa2 m1 ref a1 vdd pmos_rvt l=20n nfin=2 $ open while ref is low
Nna2 m1 refb b1 vss nmos_rvt l=20n nfin=2 $ open while ref is low
Nna1 b1 x1_b vss vss nmos_rvt l=20n nfin=2 $ not timed, half a period to settle

* third latch, open while ref is high
Npa3 a2 m1 vdd vdd pmos_rvt l=20n nfin=2 $ not timed, half a period to settle
Npa4 armed refb a2 vdd pmos_rvt l=20n nfin=2 $ open while ref is high
Nna4 armed ref b2 vss nmos_rvt l=20n nfin=2 $ open while ref is high
Nna3 b2 m1 vss vss nmos_rvt l=20n nfin=2 $ not timed, half a period to settle

* release on the falling ref edge after armed rises, held until disarmed
Nnp1 rel_f1 refr p1 vss nmos_lvt l=20n nfin=5 $ release edge, 5 fins against the series pair and the detector's reset gates
Nnp2 rel_f1 kp p1 vss nmos_lvt l=20n nfin=2 $ keeps the release
Nnp3 p1 armed vss vss nmos_lvt l=20n nfin=5 $ release edge, 5 fins against the series pair and the detector's reset gates
Npp1 rel_f1 armed vdd vdd pmos_lvt l=20n nfin=2 $ disarm, not timed
Npp2 p2 refr vdd vdd pmos_lvt l=20n nfin=2 $ holds reset before the release
Npp3 rel_f1 kp p2 vdd pmos_lvt l=20n nfin=2 $ holds reset before the release
Npk1 kp rel_f1 vdd vdd pmos_lvt l=20n nfin=1 $ feedback only, minimum to keep the release node light
Nnk1 kp rel_f1 vss vss nmos_lvt l=20n nfin=1 $ feedback only, minimum to keep the release node light

* release on the next rising ref edge
Nnn1 rel_r1 ref n1 vss nmos_lvt l=20n nfin=5 $ release edge, 5 fins against the series pair and the detector's reset gates
Nnn2 rel_r1 kn n1 vss nmos_lvt l=20n nfin=2 $ keeps the release
Nnn3 n1 kp vss vss nmos_lvt l=20n nfin=5 $ release edge, 5 fins against the series pair and the detector's reset gates
Npn1 rel_r1 kp vdd vdd pmos_lvt l=20n nfin=2 $ disarm, not timed
Npn2 n2 ref vdd vdd pmos_lvt l=20n nfin=2 $ holds reset before the release
Npn3 rel_r1 kn n2 vdd pmos_lvt l=20n nfin=2 $ holds reset before the release
Npk2 kn rel_r1 vdd vdd pmos_lvt l=20n nfin=1 $ feedback only, minimum to keep the release node light
Nnk2 kn rel_r1 vss vss nmos_lvt l=20n nfin=1 $ feedback only, minimum to keep the release node light

* release on the falling ref edge after that
Nnf1 rel_f2 refr f1 vss nmos_lvt l=20n nfin=5 $ release edge, 5 fins against the series pair and the detector's reset gates
Nnf2 rel_f2 kf f1 vss nmos_lvt l=20n nfin=2 $ keeps the release
Nnf3 f1 kn vss vss nmos_lvt l=20n nfin=5 $ release edge, 5 fins against the series pair and the detector's reset gates
Npf1 rel_f2 kn vdd vdd pmos_lvt l=20n nfin=2 $ disarm, not timed
Npf2 f2 refr vdd vdd pmos_lvt l=20n nfin=2 $ holds reset before the release
Npf3 rel_f2 kf f2 vdd pmos_lvt l=20n nfin=2 $ holds reset before the release
Npk3 kf rel_f2 vdd vdd pmos_lvt l=20n nfin=1 $ feedback only, minimum to keep the release node light
Nnk3 kf rel_f2 vss vss nmos_lvt l=20n nfin=1 $ feedback only, minimum to keep the release node light

* select the pair of release cells by trial
* trial low takes the falling then the rising cell, trial high the rising then the second falling one.
* Transmission gates add the least delay to the release edge, and trial is static while armed.
Ntrp trial_n trial vdd vdd pmos_rvt l=20n nfin=1 $ static select
Ntrn trial_n trial vss vss nmos_rvt l=20n nfin=1 $ static select
Nsp1n rel_f1 trial_n rst_pet vss nmos_lvt l=20n nfin=5 $ passes the release edge, sized with the cell's pulldown
Nsp1p rel_f1 trial rst_pet vdd pmos_lvt l=20n nfin=2 $ passes the disarm
Nsp2n rel_r1 trial rst_pet vss nmos_lvt l=20n nfin=5 $ passes the release edge, sized with the cell's pulldown
Nsp2p rel_r1 trial_n rst_pet vdd pmos_lvt l=20n nfin=2 $ passes the disarm
Nsn1n rel_r1 trial_n rst_net vss nmos_lvt l=20n nfin=5 $ passes the release edge, sized with the cell's pulldown
Nsn1p rel_r1 trial rst_net vdd pmos_lvt l=20n nfin=2 $ passes the disarm
Nsn2n rel_f2 trial rst_net vss nmos_lvt l=20n nfin=5 $ passes the release edge, sized with the cell's pulldown
Nsn2p rel_f2 trial_n rst_net vdd pmos_lvt l=20n nfin=2 $ passes the disarm

* wire load
Cw_refb refb vss {cwire}
Cw_refr refr vss {cwire}
Cw_en_n en_n vss {cwire}
Cw_ge ge vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x1_n x1_n vss {cwire}
Cw_x1_b x1_b vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_armed armed vss {cwire}
Cw_rel_f1 rel_f1 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_kp kp vss {cwire}
Cw_rel_r1 rel_r1 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_kn kn vss {cwire}
Cw_rel_f2 rel_f2 vss {cwire}
Cw_f1 f1 vss {cwire}
Cw_f2 f2 vss {cwire}
Cw_kf kf vss {cwire}
Cw_trial_n trial_n vss {cwire}
.ends pd_release
