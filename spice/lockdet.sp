* Lock window detector
.subckt lockdet ref fb in_fine in_coarse vdd vss

* ref delay chain
Nrd1p r1 ref vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd1n r1 ref vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd2p r2 r1 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd2n r2 r1 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd3p r3 r2 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd3n r3 r2 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd4p r4 r3 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd4n r4 r3 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd5p r5 r4 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd5n r5 r4 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd6p r6 r5 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd6n r6 r5 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd7p r7 r6 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd7n r7 r6 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd8p r8 r7 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd8n r8 r7 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd9p r9 r8 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd9n r9 r8 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd10p r10 r9 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd10n r10 r9 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd11p r11 r10 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd11n r11 r10 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd12p r12 r11 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd12n r12 r11 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd13p r13 r12 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nrd13n r13 r12 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step

* ref taps, branched off so that the sampler loads stay off the chain
Nrt4p rt4 r3 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains
Nrt4n rt4 r3 vss vss nmos_lvt l=20n nfin=1 $ same in both chains
Nrt8p rt8 r7 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains
Nrt8n rt8 r7 vss vss nmos_lvt l=20n nfin=1 $ same in both chains
Nrt14p rt14 r13 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains
Nrt14n rt14 r13 vss vss nmos_lvt l=20n nfin=1 $ same in both chains

* fb delay chain
Nfd1p f1 fb vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd1n f1 fb vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd2p f2 f1 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd2n f2 f1 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd3p f3 f2 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd3n f3 f2 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd4p f4 f3 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd4n f4 f3 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd5p f5 f4 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd5n f5 f4 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd6p f6 f5 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd6n f6 f5 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd7p f7 f6 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd7n f7 f6 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd8p f8 f7 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd8n f8 f7 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd9p f9 f8 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd9n f9 f8 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd10p f10 f9 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd10n f10 f9 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd11p f11 f10 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd11n f11 f10 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd12p f12 f11 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd12n f12 f11 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd13p f13 f12 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step
Nfd13n f13 f12 vss vss nmos_lvt l=20n nfin=1 $ same in both chains, sets the tap step

* fb taps, branched off so that the sampler loads stay off the chain
Nft4p ft4 f3 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains
Nft4n ft4 f3 vss vss nmos_lvt l=20n nfin=1 $ same in both chains
Nft8p ft8 f7 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains
Nft8n ft8 f7 vss vss nmos_lvt l=20n nfin=1 $ same in both chains
Nft14p ft14 f13 vdd vdd pmos_lvt l=20n nfin=1 $ same in both chains
Nft14n ft14 f13 vss vss nmos_lvt l=20n nfin=1 $ same in both chains

* dummy gates, matching the fb taps to the sampler clock loads on the ref taps
Nfg4p1 vdd ft4 vdd vdd pmos_rvt l=20n nfin=1 $ a clock pin has one gate pair more than a data pin
Nfg4n1 vss ft4 vss vss nmos_rvt l=20n nfin=1 $ a clock pin has one gate pair more than a data pin
Nfg4p2 vdd ft4 vdd vdd pmos_rvt l=20n nfin=1 $ a clock pin has one gate pair more than a data pin
Nfg4n2 vss ft4 vss vss nmos_rvt l=20n nfin=1 $ a clock pin has one gate pair more than a data pin
Nfg8p1 vdd ft8 vdd vdd pmos_rvt l=20n nfin=1 $ a clock pin has one gate pair more than a data pin
Nfg8n1 vss ft8 vss vss nmos_rvt l=20n nfin=1 $ a clock pin has one gate pair more than a data pin
Nfg14p1 vdd ft14 vdd vdd pmos_rvt l=20n nfin=1 $ a clock pin has one gate pair more than a data pin
Nfg14n1 vss ft14 vss vss nmos_rvt l=20n nfin=1 $ a clock pin has one gate pair more than a data pin

* skew of the fb chain
* The samplers still take a rising data edge that arrives a few ps after their
* clock edge, so the fb chain is loaded to centre both windows on zero offset.
Nsk0p vdd f1 vdd vdd pmos_rvt l=20n nfin=1 $ one of five pairs, about 1.3 ps each
Nsk0n vss f1 vss vss nmos_rvt l=20n nfin=1 $ one of five pairs, about 1.3 ps each
Nsk1p vdd f2 vdd vdd pmos_rvt l=20n nfin=1 $ one of five pairs, about 1.3 ps each
Nsk1n vss f2 vss vss nmos_rvt l=20n nfin=1 $ one of five pairs, about 1.3 ps each
Nsk2p vdd f3 vdd vdd pmos_rvt l=20n nfin=1 $ one of five pairs, about 1.3 ps each
Nsk2n vss f3 vss vss nmos_rvt l=20n nfin=1 $ one of five pairs, about 1.3 ps each
Nsk3p vdd f1 vdd vdd pmos_rvt l=20n nfin=1 $ one of five pairs, about 1.3 ps each
Nsk3n vss f1 vss vss nmos_rvt l=20n nfin=1 $ one of five pairs, about 1.3 ps each
Nsk4p vdd f2 vdd vdd pmos_rvt l=20n nfin=1 $ one of five pairs, about 1.3 ps each
Nsk4n vss f2 vss vss nmos_rvt l=20n nfin=1 $ one of five pairs, about 1.3 ps each

* early edges, delayed fb sampled on ref
Nsfe1 sfe_a ft8 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsfe2 sfe_x rt4 sfe_a vdd pmos_rvt l=20n nfin=1 $ minimum
Nsfe3 sfe_x ft8 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsfe4 sfe_y rt4 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsfe5 sfe_y sfe_x sfe_b vss nmos_rvt l=20n nfin=1 $ minimum
Nsfe6 sfe_b rt4 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsfe7 fine_early_n sfe_y vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsfe8 fine_early_n rt4 sfe_c vss nmos_rvt l=20n nfin=1 $ minimum
Nsfe9 sfe_c sfe_y vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsce1 sce_a ft14 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsce2 sce_x rt4 sce_a vdd pmos_rvt l=20n nfin=1 $ minimum
Nsce3 sce_x ft14 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsce4 sce_y rt4 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsce5 sce_y sce_x sce_b vss nmos_rvt l=20n nfin=1 $ minimum
Nsce6 sce_b rt4 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsce7 coarse_early_n sce_y vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsce8 coarse_early_n rt4 sce_c vss nmos_rvt l=20n nfin=1 $ minimum
Nsce9 sce_c sce_y vss vss nmos_rvt l=20n nfin=1 $ minimum

* late edges, fb sampled on delayed ref
Nsfl1 sfl_a ft4 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsfl2 sfl_x rt8 sfl_a vdd pmos_rvt l=20n nfin=1 $ minimum
Nsfl3 sfl_x ft4 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsfl4 sfl_y rt8 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsfl5 sfl_y sfl_x sfl_b vss nmos_rvt l=20n nfin=1 $ minimum
Nsfl6 sfl_b rt8 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsfl7 fine_late_n sfl_y vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsfl8 fine_late_n rt8 sfl_c vss nmos_rvt l=20n nfin=1 $ minimum
Nsfl9 sfl_c sfl_y vss vss nmos_rvt l=20n nfin=1 $ minimum
Nscl1 scl_a ft4 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nscl2 scl_x rt14 scl_a vdd pmos_rvt l=20n nfin=1 $ minimum
Nscl3 scl_x ft4 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nscl4 scl_y rt14 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nscl5 scl_y scl_x scl_b vss nmos_rvt l=20n nfin=1 $ minimum
Nscl6 scl_b rt14 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nscl7 coarse_late_n scl_y vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nscl8 coarse_late_n rt14 scl_c vss nmos_rvt l=20n nfin=1 $ minimum
Nscl9 scl_c scl_y vss vss nmos_rvt l=20n nfin=1 $ minimum

* window logic, inside when neither early nor late
Nfineep fine_early fine_early_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nfineen fine_early fine_early_n vss vss nmos_rvt l=20n nfin=1 $ minimum
Nfineo1p fine_or fine_early vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nfineo2p fine_raw fine_late_n fine_or vdd pmos_rvt l=20n nfin=1 $ minimum
Nfineo1n fine_raw fine_early vss vss nmos_rvt l=20n nfin=1 $ minimum
Nfineo2n fine_raw fine_late_n vss vss nmos_rvt l=20n nfin=1 $ minimum
Ncoarseep coarse_early coarse_early_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ncoarseen coarse_early coarse_early_n vss vss nmos_rvt l=20n nfin=1 $ minimum
Ncoarseo1p coarse_or coarse_early vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ncoarseo2p coarse_raw coarse_late_n coarse_or vdd pmos_rvt l=20n nfin=1 $ minimum
Ncoarseo1n coarse_raw coarse_early vss vss nmos_rvt l=20n nfin=1 $ minimum
Ncoarseo2n coarse_raw coarse_late_n vss vss nmos_rvt l=20n nfin=1 $ minimum

* hold clock
* The samplers' dynamic outputs dip just after their clock edges, so the window
* logic is latched while ref is high and passed on only after it has settled.
Nhkp hold_n ref vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nhkn hold_n ref vss vss nmos_rvt l=20n nfin=1 $ minimum

* fine output latch
Nfinel1p fine_la fine_raw vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nfinel2p fine_m ref fine_la vdd pmos_rvt l=20n nfin=1 $ minimum
Nfinel2n fine_m hold_n fine_lb vss nmos_rvt l=20n nfin=1 $ minimum
Nfinel1n fine_lb fine_raw vss vss nmos_rvt l=20n nfin=1 $ minimum
Nfineqp in_fine fine_m vdd vdd pmos_rvt l=20n nfin=1 $ drives a synchroniser input
Nfineqn in_fine fine_m vss vss nmos_rvt l=20n nfin=1 $ drives a synchroniser input
Nfinek1p fine_ka in_fine vdd vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nfinek2p fine_m hold_n fine_ka vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nfinek2n fine_m ref fine_kb vss nmos_rvt l=20n nfin=1 $ keeper, minimum
Nfinek1n fine_kb in_fine vss vss nmos_rvt l=20n nfin=1 $ keeper, minimum

* coarse output latch
Ncoarsel1p coarse_la coarse_raw vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ncoarsel2p coarse_m ref coarse_la vdd pmos_rvt l=20n nfin=1 $ minimum
Ncoarsel2n coarse_m hold_n coarse_lb vss nmos_rvt l=20n nfin=1 $ minimum
Ncoarsel1n coarse_lb coarse_raw vss vss nmos_rvt l=20n nfin=1 $ minimum
Ncoarseqp in_coarse coarse_m vdd vdd pmos_rvt l=20n nfin=1 $ drives a synchroniser input
Ncoarseqn in_coarse coarse_m vss vss nmos_rvt l=20n nfin=1 $ drives a synchroniser input
Ncoarsek1p coarse_ka in_coarse vdd vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Ncoarsek2p coarse_m hold_n coarse_ka vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Ncoarsek2n coarse_m ref coarse_kb vss nmos_rvt l=20n nfin=1 $ keeper, minimum
Ncoarsek1n coarse_kb in_coarse vss vss nmos_rvt l=20n nfin=1 $ keeper, minimum

* wire load
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_r5 r5 vss {cwire}
Cw_r6 r6 vss {cwire}
Cw_r7 r7 vss {cwire}
Cw_r8 r8 vss {cwire}
Cw_r9 r9 vss {cwire}
Cw_r10 r10 vss {cwire}
Cw_r11 r11 vss {cwire}
Cw_r12 r12 vss {cwire}
Cw_r13 r13 vss {cwire}
Cw_rt4 rt4 vss {cwire}
Cw_rt8 rt8 vss {cwire}
Cw_rt14 rt14 vss {cwire}
Cw_f1 f1 vss {cwire}
Cw_f2 f2 vss {cwire}
Cw_f3 f3 vss {cwire}
Cw_f4 f4 vss {cwire}
Cw_f5 f5 vss {cwire}
Cw_f6 f6 vss {cwire}
Cw_f7 f7 vss {cwire}
Cw_f8 f8 vss {cwire}
Cw_f9 f9 vss {cwire}
Cw_f10 f10 vss {cwire}
Cw_f11 f11 vss {cwire}
Cw_f12 f12 vss {cwire}
Cw_f13 f13 vss {cwire}
Cw_ft4 ft4 vss {cwire}
Cw_ft8 ft8 vss {cwire}
Cw_ft14 ft14 vss {cwire}
Cw_sfe_a sfe_a vss {cwire}
Cw_sfe_x sfe_x vss {cwire}
Cw_sfe_y sfe_y vss {cwire}
Cw_sfe_b sfe_b vss {cwire}
Cw_sfe_c sfe_c vss {cwire}
Cw_fine_early_n fine_early_n vss {cwire}
Cw_sce_a sce_a vss {cwire}
Cw_sce_x sce_x vss {cwire}
Cw_sce_y sce_y vss {cwire}
Cw_sce_b sce_b vss {cwire}
Cw_sce_c sce_c vss {cwire}
Cw_coarse_early_n coarse_early_n vss {cwire}
Cw_sfl_a sfl_a vss {cwire}
Cw_sfl_x sfl_x vss {cwire}
Cw_sfl_y sfl_y vss {cwire}
Cw_sfl_b sfl_b vss {cwire}
Cw_sfl_c sfl_c vss {cwire}
Cw_fine_late_n fine_late_n vss {cwire}
Cw_scl_a scl_a vss {cwire}
Cw_scl_x scl_x vss {cwire}
Cw_scl_y scl_y vss {cwire}
Cw_scl_b scl_b vss {cwire}
Cw_scl_c scl_c vss {cwire}
Cw_coarse_late_n coarse_late_n vss {cwire}
Cw_fine_early fine_early vss {cwire}
Cw_fine_or fine_or vss {cwire}
Cw_fine_raw fine_raw vss {cwire}
Cw_coarse_early coarse_early vss {cwire}
Cw_coarse_or coarse_or vss {cwire}
Cw_coarse_raw coarse_raw vss {cwire}
Cw_hold_n hold_n vss {cwire}
Cw_fine_la fine_la vss {cwire}
Cw_fine_lb fine_lb vss {cwire}
Cw_fine_m fine_m vss {cwire}
Cw_fine_ka fine_ka vss {cwire}
Cw_fine_kb fine_kb vss {cwire}
Cw_coarse_la coarse_la vss {cwire}
Cw_coarse_lb coarse_lb vss {cwire}
Cw_coarse_m coarse_m vss {cwire}
Cw_coarse_ka coarse_ka vss {cwire}
Cw_coarse_kb coarse_kb vss {cwire}
.ends
