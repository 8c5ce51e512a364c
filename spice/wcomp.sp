* Window comparators for vctrl
.subckt wcomp vctrl vth_hi vth_lo vth_lm trial clk win_hi win_lo vdd vss

* upper comparator, NMOS input for the 0.45 V common mode
Nht tail_h clk vss vss nmos_rvt l=20n nfin=2 $ evaluation current, output about 100 ps after clk at tt and 3 mV overdrive
Nhi1p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 m=24 $ 24 in parallel, offset averaging
Nhi1n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 m=24 $ 24 in parallel, offset averaging
Nhl1n oh_n oh_p xh_p vss nmos_rvt l=20n nfin=1 m=4 $ four in parallel, latch offset
Nhl1p oh_p oh_n xh_n vss nmos_rvt l=20n nfin=1 m=4 $ four in parallel, latch offset
Nhk1n oh_n oh_p vdd vdd pmos_rvt l=20n nfin=1 m=4 $ four in parallel, latch offset
Nhk1p oh_p oh_n vdd vdd pmos_rvt l=20n nfin=1 m=4 $ four in parallel, latch offset
Nhr_oh_n oh_n clk vdd vdd pmos_rvt l=20n nfin=1 $ resets within the low half of clk
Nhr_oh_p oh_p clk vdd vdd pmos_rvt l=20n nfin=1 $ resets within the low half of clk
Nhr_xh_n xh_n clk vdd vdd pmos_rvt l=20n nfin=1 $ resets within the low half of clk
Nhr_xh_p xh_p clk vdd vdd pmos_rvt l=20n nfin=1 $ resets within the low half of clk

* upper set-reset latch, set when vctrl is above vth_hi
* Inverters isolate the sense nodes from the latch, whose input load depends on its
* state and would otherwise give the comparator about 3 mV of hysteresis.
Nhbsp sh oh_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum, equal load on both sense nodes
Nhbsn sh oh_n vss vss nmos_rvt l=20n nfin=1 $ minimum, equal load on both sense nodes
Nhbrp rh oh_p vdd vdd pmos_rvt l=20n nfin=1 $ minimum, equal load on both sense nodes
Nhbrn rh oh_p vss vss nmos_rvt l=20n nfin=1 $ minimum, equal load on both sense nodes
Nhs1n qh_n sh vss vss nmos_rvt l=20n nfin=1 $ minimum
Nhs2n qh_n qh vss vss nmos_rvt l=20n nfin=1 $ minimum
Nhs1p qh_n sh nhs vdd pmos_rvt l=20n nfin=1 $ minimum
Nhs2p nhs qh vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nhr1n qh rh vss vss nmos_rvt l=20n nfin=1 $ minimum
Nhr2n qh qh_n vss vss nmos_rvt l=20n nfin=1 $ minimum
Nhr1p qh rh nhr vdd pmos_rvt l=20n nfin=1 $ minimum
Nhr2p nhr qh_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nhop win_hi qh_n vdd vdd pmos_rvt l=20n nfin=1 $ drives a synchroniser input
Nhon win_hi qh_n vss vss nmos_rvt l=20n nfin=1 $ drives a synchroniser input
Nhdp qh_d qh vdd vdd pmos_rvt l=20n nfin=1 $ balances the latch load
Nhdn qh_d qh vss vss nmos_rvt l=20n nfin=1 $ balances the latch load

* clock inverse for the lower comparator
Ncp clk_n clk vdd vdd pmos_rvt l=20n nfin=2 $ drives tail and four resets
Ncn clk_n clk vss vss nmos_rvt l=20n nfin=2 $ drives tail and four resets

* lower reference, vth_lm during a trial
* Both levels reach the same input devices, so the margin between them holds on every die
* whatever the comparator's offset.
Ntip trial_n trial vdd vdd pmos_rvt l=20n nfin=1 $ minimum, trial is static during a decision
Ntin trial_n trial vss vss nmos_rvt l=20n nfin=1 $ minimum, trial is static during a decision
Nmlon ref_l trial_n vth_lo vss nmos_lvt l=20n nfin=1 $ low Vt so that both halves conduct at 0.25 V, minimum for little charge on the taps
Nmlop ref_l trial vth_lo vdd pmos_lvt l=20n nfin=1 $ low Vt so that both halves conduct at 0.25 V, minimum for little charge on the taps
Nmlmn ref_l trial vth_lm vss nmos_lvt l=20n nfin=1 $ low Vt so that both halves conduct at 0.25 V, minimum for little charge on the taps
Nmlmp ref_l trial_n vth_lm vdd pmos_lvt l=20n nfin=1 $ low Vt so that both halves conduct at 0.25 V, minimum for little charge on the taps
* The evaluation kicks the input gates, and the reference gates sit behind a pass gate. An
* always-on copy of that pass gate on the vctrl side gives both inputs the same kick.
Nmvn in_l vdd vctrl vss nmos_lvt l=20n nfin=1 $ copy of a mux half, always on
Nmvp in_l vss vctrl vdd pmos_lvt l=20n nfin=1 $ copy of a mux half, always on
* Hold both gate nodes with equal local capacitance, so that the kick does not depend on the
* pass gates' own mismatch. A trial switch shares 20 fF with the 50 fF tap, about 8 mV that
* settles with a time constant of about two clk_div cycles, inside the blanking after a preset.
Cin_l in_l vss {cscale*20f}
Cref_l ref_l vss {cscale*20f}

* lower comparator, PMOS input for the 0.22 V common mode
Nlt tail_l clk_n vdd vdd pmos_rvt l=20n nfin=2 $ evaluation current, output about 100 ps after clk at tt and 3 mV overdrive
Nli1p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 m=24 $ 24 in parallel, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli1n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 m=24 $ 24 in parallel, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nll1n ol_p ol_n xl_p vdd pmos_rvt l=20n nfin=1 m=8 $ eight in parallel, latch offset
Nll1p ol_n ol_p xl_n vdd pmos_rvt l=20n nfin=1 m=8 $ eight in parallel, latch offset
Nlk1n ol_p ol_n vss vss nmos_rvt l=20n nfin=1 m=8 $ eight in parallel, latch offset
Nlk1p ol_n ol_p vss vss nmos_rvt l=20n nfin=1 m=8 $ eight in parallel, latch offset
Nlr_ol_n ol_n clk_n vss vss nmos_rvt l=20n nfin=1 $ resets within the low half of clk
Nlr_ol_p ol_p clk_n vss vss nmos_rvt l=20n nfin=1 $ resets within the low half of clk
Nlr_xl_n xl_n clk_n vss vss nmos_rvt l=20n nfin=1 $ resets within the low half of clk
Nlr_xl_p xl_p clk_n vss vss nmos_rvt l=20n nfin=1 $ resets within the low half of clk

* lower set-reset latch, set when vctrl is below vth_lo
Nlbsp sl_n ol_p vdd vdd pmos_rvt l=20n nfin=1 $ minimum, equal load on both sense nodes
Nlbsn sl_n ol_p vss vss nmos_rvt l=20n nfin=1 $ minimum, equal load on both sense nodes
Nlbrp rl_n ol_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum, equal load on both sense nodes
Nlbrn rl_n ol_n vss vss nmos_rvt l=20n nfin=1 $ minimum, equal load on both sense nodes
Nls1p ql sl_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nls2p ql ql_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nls1n ql sl_n nls vss nmos_rvt l=20n nfin=1 $ minimum
Nls2n nls ql_n vss vss nmos_rvt l=20n nfin=1 $ minimum
Nlr1p ql_n rl_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nlr2p ql_n ql vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nlr1n ql_n rl_n nlr vss nmos_rvt l=20n nfin=1 $ minimum
Nlr2n nlr ql vss vss nmos_rvt l=20n nfin=1 $ minimum
Nlop win_lo ql_n vdd vdd pmos_rvt l=20n nfin=1 $ drives a synchroniser input
Nlon win_lo ql_n vss vss nmos_rvt l=20n nfin=1 $ drives a synchroniser input
Nldp ql_d ql vdd vdd pmos_rvt l=20n nfin=1 $ balances the latch load
Nldn ql_d ql vss vss nmos_rvt l=20n nfin=1 $ balances the latch load

* wire load
Cw_tail_h tail_h vss {cwire}
Cw_xh_p xh_p vss {cwire}
Cw_xh_n xh_n vss {cwire}
Cw_oh_p oh_p vss {cwire}
Cw_oh_n oh_n vss {cwire}
Cw_sh sh vss {cwire}
Cw_rh rh vss {cwire}
Cw_qh qh vss {cwire}
Cw_qh_n qh_n vss {cwire}
Cw_nhs nhs vss {cwire}
Cw_nhr nhr vss {cwire}
Cw_qh_d qh_d vss {cwire}
Cw_clk_n clk_n vss {cwire}
Cw_trial_n trial_n vss {cwire}
Cw_ref_l ref_l vss {cwire}
Cw_in_l in_l vss {cwire}
Cw_tail_l tail_l vss {cwire}
Cw_xl_p xl_p vss {cwire}
Cw_xl_n xl_n vss {cwire}
Cw_ol_p ol_p vss {cwire}
Cw_ol_n ol_n vss {cwire}
Cw_sl_n sl_n vss {cwire}
Cw_rl_n rl_n vss {cwire}
Cw_ql ql vss {cwire}
Cw_ql_n ql_n vss {cwire}
Cw_nls nls vss {cwire}
Cw_nlr nlr vss {cwire}
Cw_ql_d ql_d vss {cwire}
.ends
