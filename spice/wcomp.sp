* Window comparators for vctrl
.subckt wcomp vctrl vth_hi vth_lo vth_lm trial clk win_hi win_lo vdd vss

* upper comparator, NMOS input for the 0.45 V common mode
Nht tail_h clk vss vss nmos_rvt l=20n nfin=2 $ evaluation current, output about 100 ps after clk at tt and 3 mV overdrive
Nhi1p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi2p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi3p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi4p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi5p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi6p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi7p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi8p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi9p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi10p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi11p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi12p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi13p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi14p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi15p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi16p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi17p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi18p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi19p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi20p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi21p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi22p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi23p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi24p xh_p vctrl tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi1n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi2n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi3n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi4n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi5n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi6n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi7n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi8n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi9n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi10n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi11n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi12n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi13n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi14n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi15n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi16n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi17n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi18n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi19n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi20n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi21n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi22n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi23n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhi24n xh_n vth_hi tail_h vss nmos_lvt l=20n nfin=1 $ one of 24 repeats, offset averaging
Nhl1n oh_n oh_p xh_p vss nmos_rvt l=20n nfin=1 $ one of 4 repeats, latch offset
Nhl2n oh_n oh_p xh_p vss nmos_rvt l=20n nfin=1 $ one of 4 repeats, latch offset
Nhl3n oh_n oh_p xh_p vss nmos_rvt l=20n nfin=1 $ one of 4 repeats, latch offset
Nhl4n oh_n oh_p xh_p vss nmos_rvt l=20n nfin=1 $ one of 4 repeats, latch offset
Nhl1p oh_p oh_n xh_n vss nmos_rvt l=20n nfin=1 $ one of 4 repeats, latch offset
Nhl2p oh_p oh_n xh_n vss nmos_rvt l=20n nfin=1 $ one of 4 repeats, latch offset
Nhl3p oh_p oh_n xh_n vss nmos_rvt l=20n nfin=1 $ one of 4 repeats, latch offset
Nhl4p oh_p oh_n xh_n vss nmos_rvt l=20n nfin=1 $ one of 4 repeats, latch offset
Nhk1n oh_n oh_p vdd vdd pmos_rvt l=20n nfin=1 $ one of 4 repeats, latch offset
Nhk2n oh_n oh_p vdd vdd pmos_rvt l=20n nfin=1 $ one of 4 repeats, latch offset
Nhk3n oh_n oh_p vdd vdd pmos_rvt l=20n nfin=1 $ one of 4 repeats, latch offset
Nhk4n oh_n oh_p vdd vdd pmos_rvt l=20n nfin=1 $ one of 4 repeats, latch offset
Nhk1p oh_p oh_n vdd vdd pmos_rvt l=20n nfin=1 $ one of 4 repeats, latch offset
Nhk2p oh_p oh_n vdd vdd pmos_rvt l=20n nfin=1 $ one of 4 repeats, latch offset
Nhk3p oh_p oh_n vdd vdd pmos_rvt l=20n nfin=1 $ one of 4 repeats, latch offset
Nhk4p oh_p oh_n vdd vdd pmos_rvt l=20n nfin=1 $ one of 4 repeats, latch offset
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
Nli1p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli2p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli3p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli4p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli5p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli6p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli7p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli8p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli9p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli10p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli11p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli12p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli13p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli14p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli15p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli16p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli17p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli18p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli19p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli20p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli21p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli22p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli23p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli24p xl_p in_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli1n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli2n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli3n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli4n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli5n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli6n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli7n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli8n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli9n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli10n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli11n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli12n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli13n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli14n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli15n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli16n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli17n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli18n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli19n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli20n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli21n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli22n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli23n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nli24n xl_n ref_l tail_l vdd pmos_rvt l=20n nfin=1 $ one of 24 repeats, offset averaging. Regular Vt for less overdrive, so less latch offset at the input
Nll1n ol_p ol_n xl_p vdd pmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nll2n ol_p ol_n xl_p vdd pmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nll3n ol_p ol_n xl_p vdd pmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nll4n ol_p ol_n xl_p vdd pmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nll5n ol_p ol_n xl_p vdd pmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nll6n ol_p ol_n xl_p vdd pmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nll7n ol_p ol_n xl_p vdd pmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nll8n ol_p ol_n xl_p vdd pmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nll1p ol_n ol_p xl_n vdd pmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nll2p ol_n ol_p xl_n vdd pmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nll3p ol_n ol_p xl_n vdd pmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nll4p ol_n ol_p xl_n vdd pmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nll5p ol_n ol_p xl_n vdd pmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nll6p ol_n ol_p xl_n vdd pmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nll7p ol_n ol_p xl_n vdd pmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nll8p ol_n ol_p xl_n vdd pmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nlk1n ol_p ol_n vss vss nmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nlk2n ol_p ol_n vss vss nmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nlk3n ol_p ol_n vss vss nmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nlk4n ol_p ol_n vss vss nmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nlk5n ol_p ol_n vss vss nmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nlk6n ol_p ol_n vss vss nmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nlk7n ol_p ol_n vss vss nmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nlk8n ol_p ol_n vss vss nmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nlk1p ol_n ol_p vss vss nmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nlk2p ol_n ol_p vss vss nmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nlk3p ol_n ol_p vss vss nmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nlk4p ol_n ol_p vss vss nmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nlk5p ol_n ol_p vss vss nmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nlk6p ol_n ol_p vss vss nmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nlk7p ol_n ol_p vss vss nmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
Nlk8p ol_n ol_p vss vss nmos_rvt l=20n nfin=1 $ one of 8 repeats, latch offset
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
