* Lock window detector
.subckt lockdet ref fb tap2 tap4 in_fine in_coarse harm vdd vss

* Each side has a clock branch and a delay chain of the same inverter count.
* The early samplers take fb's chain on ref's clock and the late samplers take
* ref's chain on fb's clock, so a sampler's own offset widens both sides alike
* and the windows stay centred on zero error.

* ref clock branch
Nrb1p rb1 ref vdd vdd pmos_lvt l=20n nfin=1 $ same in both branches
Nrb1n rb1 ref vss vss nmos_lvt l=20n nfin=1 $ same in both branches
Nrb2p rb2 rb1 vdd vdd pmos_lvt l=20n nfin=1 $ same in both branches
Nrb2n rb2 rb1 vss vss nmos_lvt l=20n nfin=1 $ same in both branches
Nrb3p rb3 rb2 vdd vdd pmos_lvt l=20n nfin=1 $ same in both branches
Nrb3n rb3 rb2 vss vss nmos_lvt l=20n nfin=1 $ same in both branches
Nrclkp rclk rb3 vdd vdd pmos_lvt l=20n nfin=1 m=2 $ two in parallel, drive two sampler clocks
Nrclkn rclk rb3 vss vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, drive two sampler clocks

* ref fine delay
* The fine delay is held mostly by two RC stages. Each far node carries 16 fins
* of MOS gate, well above a local net's wire load, so the fine window moves by
* about a picosecond when the wire loads double. They follow the resistors' corner,
* from 20 ps at ff to 26 ps at ss.
Nrd1p rd1 ref vdd vdd pmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the mismatch of the stage
Nrd1n rd1 ref vss vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the mismatch of the stage
Rr1 rd1 rs1 {rscale*10k} $ sets the fine window
Ncrs1n vss rs1 vss vss nmos_lvt l=20n nfin=8 $ node capacitance well above the wire load
Ncrs1p vdd rs1 vdd vdd pmos_lvt l=20n nfin=8 $ node capacitance well above the wire load
Nrd2p rd2 rs1 vdd vdd pmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the threshold mismatch on the ramp
Nrd2n rd2 rs1 vss vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the threshold mismatch on the ramp
Rr2 rd2 rs2 {rscale*10k} $ sets the fine window
Ncrs2n vss rs2 vss vss nmos_lvt l=20n nfin=8 $ node capacitance well above the wire load
Ncrs2p vdd rs2 vdd vdd pmos_lvt l=20n nfin=8 $ node capacitance well above the wire load
Nrd3p rd3 rs2 vdd vdd pmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the threshold mismatch on the ramp
Nrd3n rd3 rs2 vss vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the threshold mismatch on the ramp
Nrd4p rfine rd3 vdd vdd pmos_lvt l=20n nfin=1 $ drives a sampler and the coarse delay
Nrd4n rfine rd3 vss vss nmos_lvt l=20n nfin=1 $ drives a sampler and the coarse delay

* ref coarse delay
Rr4 rfine rs4 {rscale*9k} $ sets the coarse window
Ncrs4n vss rs4 vss vss nmos_lvt l=20n nfin=8 $ node capacitance well above the wire load
Ncrs4p vdd rs4 vdd vdd pmos_lvt l=20n nfin=8 $ node capacitance well above the wire load
Nrd5p rd5 rs4 vdd vdd pmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the threshold mismatch on the ramp
Nrd5n rd5 rs4 vss vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the threshold mismatch on the ramp
Rr5 rd5 rs5 {rscale*9k} $ sets the coarse window
Ncrs5n vss rs5 vss vss nmos_lvt l=20n nfin=8 $ node capacitance well above the wire load
Ncrs5p vdd rs5 vdd vdd pmos_lvt l=20n nfin=8 $ node capacitance well above the wire load
Nrd6p rcoarse rs5 vdd vdd pmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the threshold mismatch on the ramp
Nrd6n rcoarse rs5 vss vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the threshold mismatch on the ramp

* fb clock branch
Nfb1p fb1 fb vdd vdd pmos_lvt l=20n nfin=1 $ same in both branches
Nfb1n fb1 fb vss vss nmos_lvt l=20n nfin=1 $ same in both branches
Nfb2p fb2 fb1 vdd vdd pmos_lvt l=20n nfin=1 $ same in both branches
Nfb2n fb2 fb1 vss vss nmos_lvt l=20n nfin=1 $ same in both branches
Nfb3p fb3 fb2 vdd vdd pmos_lvt l=20n nfin=1 $ same in both branches
Nfb3n fb3 fb2 vss vss nmos_lvt l=20n nfin=1 $ same in both branches
Nfclkp fclk fb3 vdd vdd pmos_lvt l=20n nfin=1 m=2 $ two in parallel, drive two sampler clocks
Nfclkn fclk fb3 vss vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, drive two sampler clocks

* fb fine delay
Nfd1p fd1 fb vdd vdd pmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the mismatch of the stage
Nfd1n fd1 fb vss vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the mismatch of the stage
Rf1 fd1 fs1 {rscale*10k} $ sets the fine window
Ncfs1n vss fs1 vss vss nmos_lvt l=20n nfin=8 $ node capacitance well above the wire load
Ncfs1p vdd fs1 vdd vdd pmos_lvt l=20n nfin=8 $ node capacitance well above the wire load
Nfd2p fd2 fs1 vdd vdd pmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the threshold mismatch on the ramp
Nfd2n fd2 fs1 vss vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the threshold mismatch on the ramp
Rf2 fd2 fs2 {rscale*10k} $ sets the fine window
Ncfs2n vss fs2 vss vss nmos_lvt l=20n nfin=8 $ node capacitance well above the wire load
Ncfs2p vdd fs2 vdd vdd pmos_lvt l=20n nfin=8 $ node capacitance well above the wire load
Nfd3p fd3 fs2 vdd vdd pmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the threshold mismatch on the ramp
Nfd3n fd3 fs2 vss vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the threshold mismatch on the ramp
Nfd4p ffine fd3 vdd vdd pmos_lvt l=20n nfin=1 $ drives a sampler and the coarse delay
Nfd4n ffine fd3 vss vss nmos_lvt l=20n nfin=1 $ drives a sampler and the coarse delay

* fb coarse delay
Rf4 ffine fs4 {rscale*9k} $ sets the coarse window
Ncfs4n vss fs4 vss vss nmos_lvt l=20n nfin=8 $ node capacitance well above the wire load
Ncfs4p vdd fs4 vdd vdd pmos_lvt l=20n nfin=8 $ node capacitance well above the wire load
Nfd5p fd5 fs4 vdd vdd pmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the threshold mismatch on the ramp
Nfd5n fd5 fs4 vss vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the threshold mismatch on the ramp
Rf5 fd5 fs5 {rscale*9k} $ sets the coarse window
Ncfs5n vss fs5 vss vss nmos_lvt l=20n nfin=8 $ node capacitance well above the wire load
Ncfs5p vdd fs5 vdd vdd pmos_lvt l=20n nfin=8 $ node capacitance well above the wire load
Nfd6p fcoarse fs5 vdd vdd pmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the threshold mismatch on the ramp
Nfd6n fcoarse fs5 vss vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the threshold mismatch on the ramp

* fine early sampler, delayed fb on ref
Nsfedbp sfe_db ffine vdd vdd pmos_lvt l=20n nfin=1 $ complement of the data for the differential input
Nsfedbn sfe_db ffine vss vss nmos_lvt l=20n nfin=1 $ complement of the data for the differential input
Nsfet sfe_x rclk vss vss nmos_lvt l=20n nfin=1 $ tail, minimum
Nsfeip sfe_a ffine sfe_x vss nmos_lvt l=20n nfin=1 $ input pair, minimum
Nsfein sfe_b sfe_db sfe_x vss nmos_lvt l=20n nfin=1 $ input pair, minimum
Nsfexn1 sfe_on sfe_op sfe_a vss nmos_lvt l=20n nfin=1 $ latch, minimum
Nsfexn2 sfe_op sfe_on sfe_b vss nmos_lvt l=20n nfin=1 $ latch, minimum
Nsfexp1 sfe_on sfe_op vdd vdd pmos_lvt l=20n nfin=1 $ latch, minimum
Nsfexp2 sfe_op sfe_on vdd vdd pmos_lvt l=20n nfin=1 $ latch, minimum
Nsfebr sfe_a rclk sfe_b vss nmos_lvt l=20n nfin=1 $ bridge, lets the latch finish once the data has switched
Nsferon sfe_on rclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nsferop sfe_op rclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nsfera sfe_a rclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nsferb sfe_b rclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nsfesbp sfe_s sfe_on vdd vdd pmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nsfesbn sfe_s sfe_on vss vss nmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nsferbp sfe_r sfe_op vdd vdd pmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nsferbn sfe_r sfe_op vss vss nmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nsfeq1p sfe_qa sfe_r vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsfeq2p sfe_q sfe_qb sfe_qa vdd pmos_rvt l=20n nfin=1 $ minimum
Nsfeq1n sfe_q sfe_r vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsfeq2n sfe_q sfe_qb vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsfeb1p sfe_qc sfe_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsfeb2p sfe_qb sfe_q sfe_qc vdd pmos_rvt l=20n nfin=1 $ minimum
Nsfeb1n sfe_qb sfe_s vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsfeb2n sfe_qb sfe_q vss vss nmos_rvt l=20n nfin=1 $ minimum

* coarse early sampler, delayed fb on ref
Nscedbp sce_db fcoarse vdd vdd pmos_lvt l=20n nfin=1 $ complement of the data for the differential input
Nscedbn sce_db fcoarse vss vss nmos_lvt l=20n nfin=1 $ complement of the data for the differential input
Nscet sce_x rclk vss vss nmos_lvt l=20n nfin=1 $ tail, minimum
Nsceip sce_a fcoarse sce_x vss nmos_lvt l=20n nfin=1 $ input pair, minimum
Nscein sce_b sce_db sce_x vss nmos_lvt l=20n nfin=1 $ input pair, minimum
Nscexn1 sce_on sce_op sce_a vss nmos_lvt l=20n nfin=1 $ latch, minimum
Nscexn2 sce_op sce_on sce_b vss nmos_lvt l=20n nfin=1 $ latch, minimum
Nscexp1 sce_on sce_op vdd vdd pmos_lvt l=20n nfin=1 $ latch, minimum
Nscexp2 sce_op sce_on vdd vdd pmos_lvt l=20n nfin=1 $ latch, minimum
Nscebr sce_a rclk sce_b vss nmos_lvt l=20n nfin=1 $ bridge, lets the latch finish once the data has switched
Nsceron sce_on rclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nscerop sce_op rclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nscera sce_a rclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nscerb sce_b rclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nscesbp sce_s sce_on vdd vdd pmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nscesbn sce_s sce_on vss vss nmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nscerbp sce_r sce_op vdd vdd pmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nscerbn sce_r sce_op vss vss nmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nsceq1p sce_qa sce_r vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsceq2p sce_q sce_qb sce_qa vdd pmos_rvt l=20n nfin=1 $ minimum
Nsceq1n sce_q sce_r vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsceq2n sce_q sce_qb vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsceb1p sce_qc sce_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsceb2p sce_qb sce_q sce_qc vdd pmos_rvt l=20n nfin=1 $ minimum
Nsceb1n sce_qb sce_s vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsceb2n sce_qb sce_q vss vss nmos_rvt l=20n nfin=1 $ minimum

* fine late sampler, delayed ref on fb
Nsfldbp sfl_db rfine vdd vdd pmos_lvt l=20n nfin=1 $ complement of the data for the differential input
Nsfldbn sfl_db rfine vss vss nmos_lvt l=20n nfin=1 $ complement of the data for the differential input
Nsflt sfl_x fclk vss vss nmos_lvt l=20n nfin=1 $ tail, minimum
Nsflip sfl_a rfine sfl_x vss nmos_lvt l=20n nfin=1 $ input pair, minimum
Nsflin sfl_b sfl_db sfl_x vss nmos_lvt l=20n nfin=1 $ input pair, minimum
Nsflxn1 sfl_on sfl_op sfl_a vss nmos_lvt l=20n nfin=1 $ latch, minimum
Nsflxn2 sfl_op sfl_on sfl_b vss nmos_lvt l=20n nfin=1 $ latch, minimum
Nsflxp1 sfl_on sfl_op vdd vdd pmos_lvt l=20n nfin=1 $ latch, minimum
Nsflxp2 sfl_op sfl_on vdd vdd pmos_lvt l=20n nfin=1 $ latch, minimum
Nsflbr sfl_a fclk sfl_b vss nmos_lvt l=20n nfin=1 $ bridge, lets the latch finish once the data has switched
Nsflron sfl_on fclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nsflrop sfl_op fclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nsflra sfl_a fclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nsflrb sfl_b fclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nsflsbp sfl_s sfl_on vdd vdd pmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nsflsbn sfl_s sfl_on vss vss nmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nsflrbp sfl_r sfl_op vdd vdd pmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nsflrbn sfl_r sfl_op vss vss nmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nsflq1p sfl_qa sfl_r vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsflq2p sfl_q sfl_qb sfl_qa vdd pmos_rvt l=20n nfin=1 $ minimum
Nsflq1n sfl_q sfl_r vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsflq2n sfl_q sfl_qb vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsflb1p sfl_qc sfl_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsflb2p sfl_qb sfl_q sfl_qc vdd pmos_rvt l=20n nfin=1 $ minimum
Nsflb1n sfl_qb sfl_s vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsflb2n sfl_qb sfl_q vss vss nmos_rvt l=20n nfin=1 $ minimum

* coarse late sampler, delayed ref on fb
Nscldbp scl_db rcoarse vdd vdd pmos_lvt l=20n nfin=1 $ complement of the data for the differential input
Nscldbn scl_db rcoarse vss vss nmos_lvt l=20n nfin=1 $ complement of the data for the differential input
Nsclt scl_x fclk vss vss nmos_lvt l=20n nfin=1 $ tail, minimum
Nsclip scl_a rcoarse scl_x vss nmos_lvt l=20n nfin=1 $ input pair, minimum
Nsclin scl_b scl_db scl_x vss nmos_lvt l=20n nfin=1 $ input pair, minimum
Nsclxn1 scl_on scl_op scl_a vss nmos_lvt l=20n nfin=1 $ latch, minimum
Nsclxn2 scl_op scl_on scl_b vss nmos_lvt l=20n nfin=1 $ latch, minimum
Nsclxp1 scl_on scl_op vdd vdd pmos_lvt l=20n nfin=1 $ latch, minimum
Nsclxp2 scl_op scl_on vdd vdd pmos_lvt l=20n nfin=1 $ latch, minimum
Nsclbr scl_a fclk scl_b vss nmos_lvt l=20n nfin=1 $ bridge, lets the latch finish once the data has switched
Nsclron scl_on fclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nsclrop scl_op fclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nsclra scl_a fclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nsclrb scl_b fclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nsclsbp scl_s scl_on vdd vdd pmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nsclsbn scl_s scl_on vss vss nmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nsclrbp scl_r scl_op vdd vdd pmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nsclrbn scl_r scl_op vss vss nmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nsclq1p scl_qa scl_r vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsclq2p scl_q scl_qb scl_qa vdd pmos_rvt l=20n nfin=1 $ minimum
Nsclq1n scl_q scl_r vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsclq2n scl_q scl_qb vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsclb1p scl_qc scl_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsclb2p scl_qb scl_q scl_qc vdd pmos_rvt l=20n nfin=1 $ minimum
Nsclb1n scl_qb scl_s vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsclb2n scl_qb scl_q vss vss nmos_rvt l=20n nfin=1 $ minimum

* window logic, inside when neither early nor late
Nfineo1p fine_or sfe_q vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nfineo2p fine_raw sfl_q fine_or vdd pmos_rvt l=20n nfin=1 $ minimum
Nfineo1n fine_raw sfe_q vss vss nmos_rvt l=20n nfin=1 $ minimum
Nfineo2n fine_raw sfl_q vss vss nmos_rvt l=20n nfin=1 $ minimum
Ncoarseo1p coarse_or sce_q vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ncoarseo2p coarse_raw scl_q coarse_or vdd pmos_rvt l=20n nfin=1 $ minimum
Ncoarseo1n coarse_raw sce_q vss vss nmos_rvt l=20n nfin=1 $ minimum
Ncoarseo2n coarse_raw scl_q vss vss nmos_rvt l=20n nfin=1 $ minimum

* hold clock
* The samplers' outputs change just after their clock edges, so the window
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

* harmonic clock branch
* The harmonic samplers take their own clock, since more load on rclk would move the
* early samplers and shift the windows. fb carries a matching dummy gate.
Nhc1p hc1 ref vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the only harmonic gate on ref
Nhc1n hc1 ref vss vss nmos_lvt l=20n nfin=1 $ minimum, the only harmonic gate on ref
Nhclkp hclk hc1 vdd vdd pmos_lvt l=20n nfin=1 m=2 $ two in parallel, drive two sampler clocks
Nhclkn hclk hc1 vss vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, drive two sampler clocks
Nhdp hdummy fb vdd vdd pmos_lvt l=20n nfin=1 $ dummy, matches hc1's load on ref
Nhdn hdummy fb vss vss nmos_lvt l=20n nfin=1 $ dummy, matches hc1's load on ref

* tap2 delay
* The tap passes two inverters like those of hclk, so that the sampler decides near the ref
* edge at its pins and not one clock branch later.
Nh2d1p h2_d1 tap2 vdd vdd pmos_lvt l=20n nfin=1 $ as hc1, and a light load on the line
Nh2d1n h2_d1 tap2 vss vss nmos_lvt l=20n nfin=1 $ as hc1, and a light load on the line
Nh2d2p h2_d h2_d1 vdd vdd pmos_lvt l=20n nfin=1 $ drives the input pair and the complement, four fins
Nh2d2n h2_d h2_d1 vss vss nmos_lvt l=20n nfin=1 $ drives the input pair and the complement, four fins

* tap2 sampler, high on 3T
Nh2dbp h2_db h2_d vdd vdd pmos_lvt l=20n nfin=1 $ complement of the tap
Nh2dbn h2_db h2_d vss vss nmos_lvt l=20n nfin=1 $ complement of the tap
Nh2t h2_x hclk vss vss nmos_lvt l=20n nfin=1 $ tail, minimum
Nh2ip h2_a h2_d h2_x vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the pair's offset
Nh2in h2_b h2_db h2_x vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the pair's offset
Nh2xn1 h2_on h2_op h2_a vss nmos_lvt l=20n nfin=1 $ latch, minimum
Nh2xn2 h2_op h2_on h2_b vss nmos_lvt l=20n nfin=1 $ latch, minimum
Nh2xp1 h2_on h2_op vdd vdd pmos_lvt l=20n nfin=1 $ latch, minimum
Nh2xp2 h2_op h2_on vdd vdd pmos_lvt l=20n nfin=1 $ latch, minimum
Nh2br h2_a hclk h2_b vss nmos_lvt l=20n nfin=1 $ bridge, lets the latch finish once the tap has switched
Nh2ron h2_on hclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nh2rop h2_op hclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nh2ra h2_a hclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nh2rb h2_b hclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nh2sbp h2_s h2_on vdd vdd pmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nh2sbn h2_s h2_on vss vss nmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nh2rbp h2_r h2_op vdd vdd pmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nh2rbn h2_r h2_op vss vss nmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nh2q1p h2_qa h2_r vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nh2q2p h2_q h2_qb h2_qa vdd pmos_rvt l=20n nfin=1 $ minimum
Nh2q1n h2_q h2_r vss vss nmos_rvt l=20n nfin=1 $ minimum
Nh2q2n h2_q h2_qb vss vss nmos_rvt l=20n nfin=1 $ minimum
Nh2b1p h2_qc h2_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nh2b2p h2_qb h2_q h2_qc vdd pmos_rvt l=20n nfin=1 $ minimum
Nh2b1n h2_qb h2_s vss vss nmos_rvt l=20n nfin=1 $ minimum
Nh2b2n h2_qb h2_q vss vss nmos_rvt l=20n nfin=1 $ minimum

* tap4 delay
* The tap passes two inverters like those of hclk, so that the sampler decides near the ref
* edge at its pins and not one clock branch later.
Nh4d1p h4_d1 tap4 vdd vdd pmos_lvt l=20n nfin=1 $ as hc1, and a light load on the line
Nh4d1n h4_d1 tap4 vss vss nmos_lvt l=20n nfin=1 $ as hc1, and a light load on the line
Nh4d2p h4_d h4_d1 vdd vdd pmos_lvt l=20n nfin=1 $ drives the input pair and the complement, four fins
Nh4d2n h4_d h4_d1 vss vss nmos_lvt l=20n nfin=1 $ drives the input pair and the complement, four fins

* tap4 sampler, high on 2T
Nh4dbp h4_db h4_d vdd vdd pmos_lvt l=20n nfin=1 $ complement of the tap
Nh4dbn h4_db h4_d vss vss nmos_lvt l=20n nfin=1 $ complement of the tap
Nh4t h4_x hclk vss vss nmos_lvt l=20n nfin=1 $ tail, minimum
Nh4ip h4_a h4_d h4_x vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the pair's offset
Nh4in h4_b h4_db h4_x vss nmos_lvt l=20n nfin=1 m=2 $ two in parallel, average the pair's offset
Nh4xn1 h4_on h4_op h4_a vss nmos_lvt l=20n nfin=1 $ latch, minimum
Nh4xn2 h4_op h4_on h4_b vss nmos_lvt l=20n nfin=1 $ latch, minimum
Nh4xp1 h4_on h4_op vdd vdd pmos_lvt l=20n nfin=1 $ latch, minimum
Nh4xp2 h4_op h4_on vdd vdd pmos_lvt l=20n nfin=1 $ latch, minimum
Nh4br h4_a hclk h4_b vss nmos_lvt l=20n nfin=1 $ bridge, lets the latch finish once the tap has switched
Nh4ron h4_on hclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nh4rop h4_op hclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nh4ra h4_a hclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nh4rb h4_b hclk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nh4sbp h4_s h4_on vdd vdd pmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nh4sbn h4_s h4_on vss vss nmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nh4rbp h4_r h4_op vdd vdd pmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nh4rbn h4_r h4_op vss vss nmos_rvt l=20n nfin=1 $ buffer, keeps the latch load free of the held state
Nh4q1p h4_qa h4_r vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nh4q2p h4_q h4_qb h4_qa vdd pmos_rvt l=20n nfin=1 $ minimum
Nh4q1n h4_q h4_r vss vss nmos_rvt l=20n nfin=1 $ minimum
Nh4q2n h4_q h4_qb vss vss nmos_rvt l=20n nfin=1 $ minimum
Nh4b1p h4_qc h4_s vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nh4b2p h4_qb h4_q h4_qc vdd pmos_rvt l=20n nfin=1 $ minimum
Nh4b1n h4_qb h4_s vss vss nmos_rvt l=20n nfin=1 $ minimum
Nh4b2n h4_qb h4_q vss vss nmos_rvt l=20n nfin=1 $ minimum

* harmonic flag
Nhor1p harm_or h2_q vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nhor2p harm_n h4_q harm_or vdd pmos_rvt l=20n nfin=1 $ minimum
Nhor1n harm_n h2_q vss vss nmos_rvt l=20n nfin=1 $ minimum
Nhor2n harm_n h4_q vss vss nmos_rvt l=20n nfin=1 $ minimum
Nharmp harm harm_n vdd vdd pmos_rvt l=20n nfin=1 $ drives a synchroniser input
Nharmn harm harm_n vss vss nmos_rvt l=20n nfin=1 $ drives a synchroniser input

* wire load
Cw_rb1 rb1 vss {cwire}
Cw_rb2 rb2 vss {cwire}
Cw_rb3 rb3 vss {cwire}
Cw_rclk rclk vss {cwire}
Cw_rd1 rd1 vss {cwire}
Cw_rs1 rs1 vss {cwire}
Cw_rd2 rd2 vss {cwire}
Cw_rs2 rs2 vss {cwire}
Cw_rd3 rd3 vss {cwire}
Cw_rfine rfine vss {cwire}
Cw_rs4 rs4 vss {cwire}
Cw_rd5 rd5 vss {cwire}
Cw_rs5 rs5 vss {cwire}
Cw_rcoarse rcoarse vss {cwire}
Cw_fb1 fb1 vss {cwire}
Cw_fb2 fb2 vss {cwire}
Cw_fb3 fb3 vss {cwire}
Cw_fclk fclk vss {cwire}
Cw_fd1 fd1 vss {cwire}
Cw_fs1 fs1 vss {cwire}
Cw_fd2 fd2 vss {cwire}
Cw_fs2 fs2 vss {cwire}
Cw_fd3 fd3 vss {cwire}
Cw_ffine ffine vss {cwire}
Cw_fs4 fs4 vss {cwire}
Cw_fd5 fd5 vss {cwire}
Cw_fs5 fs5 vss {cwire}
Cw_fcoarse fcoarse vss {cwire}
Cw_sfe_db sfe_db vss {cwire}
Cw_sfe_x sfe_x vss {cwire}
Cw_sfe_a sfe_a vss {cwire}
Cw_sfe_b sfe_b vss {cwire}
Cw_sfe_on sfe_on vss {cwire}
Cw_sfe_op sfe_op vss {cwire}
Cw_sfe_s sfe_s vss {cwire}
Cw_sfe_r sfe_r vss {cwire}
Cw_sfe_qa sfe_qa vss {cwire}
Cw_sfe_q sfe_q vss {cwire}
Cw_sfe_qb sfe_qb vss {cwire}
Cw_sfe_qc sfe_qc vss {cwire}
Cw_sce_db sce_db vss {cwire}
Cw_sce_x sce_x vss {cwire}
Cw_sce_a sce_a vss {cwire}
Cw_sce_b sce_b vss {cwire}
Cw_sce_on sce_on vss {cwire}
Cw_sce_op sce_op vss {cwire}
Cw_sce_s sce_s vss {cwire}
Cw_sce_r sce_r vss {cwire}
Cw_sce_qa sce_qa vss {cwire}
Cw_sce_q sce_q vss {cwire}
Cw_sce_qb sce_qb vss {cwire}
Cw_sce_qc sce_qc vss {cwire}
Cw_sfl_db sfl_db vss {cwire}
Cw_sfl_x sfl_x vss {cwire}
Cw_sfl_a sfl_a vss {cwire}
Cw_sfl_b sfl_b vss {cwire}
Cw_sfl_on sfl_on vss {cwire}
Cw_sfl_op sfl_op vss {cwire}
Cw_sfl_s sfl_s vss {cwire}
Cw_sfl_r sfl_r vss {cwire}
Cw_sfl_qa sfl_qa vss {cwire}
Cw_sfl_q sfl_q vss {cwire}
Cw_sfl_qb sfl_qb vss {cwire}
Cw_sfl_qc sfl_qc vss {cwire}
Cw_scl_db scl_db vss {cwire}
Cw_scl_x scl_x vss {cwire}
Cw_scl_a scl_a vss {cwire}
Cw_scl_b scl_b vss {cwire}
Cw_scl_on scl_on vss {cwire}
Cw_scl_op scl_op vss {cwire}
Cw_scl_s scl_s vss {cwire}
Cw_scl_r scl_r vss {cwire}
Cw_scl_qa scl_qa vss {cwire}
Cw_scl_q scl_q vss {cwire}
Cw_scl_qb scl_qb vss {cwire}
Cw_scl_qc scl_qc vss {cwire}
Cw_fine_or fine_or vss {cwire}
Cw_fine_raw fine_raw vss {cwire}
Cw_coarse_or coarse_or vss {cwire}
Cw_coarse_raw coarse_raw vss {cwire}
Cw_hold_n hold_n vss {cwire}
Cw_fine_la fine_la vss {cwire}
Cw_fine_m fine_m vss {cwire}
Cw_fine_lb fine_lb vss {cwire}
Cw_fine_ka fine_ka vss {cwire}
Cw_fine_kb fine_kb vss {cwire}
Cw_coarse_la coarse_la vss {cwire}
Cw_coarse_m coarse_m vss {cwire}
Cw_coarse_lb coarse_lb vss {cwire}
Cw_coarse_ka coarse_ka vss {cwire}
Cw_coarse_kb coarse_kb vss {cwire}
Cw_hc1 hc1 vss {cwire}
Cw_hclk hclk vss {cwire}
Cw_hdummy hdummy vss {cwire}
Cw_h2_d1 h2_d1 vss {cwire}
Cw_h2_d h2_d vss {cwire}
Cw_h2_db h2_db vss {cwire}
Cw_h2_x h2_x vss {cwire}
Cw_h2_a h2_a vss {cwire}
Cw_h2_b h2_b vss {cwire}
Cw_h2_on h2_on vss {cwire}
Cw_h2_op h2_op vss {cwire}
Cw_h2_s h2_s vss {cwire}
Cw_h2_r h2_r vss {cwire}
Cw_h2_qa h2_qa vss {cwire}
Cw_h2_q h2_q vss {cwire}
Cw_h2_qb h2_qb vss {cwire}
Cw_h2_qc h2_qc vss {cwire}
Cw_h4_d1 h4_d1 vss {cwire}
Cw_h4_d h4_d vss {cwire}
Cw_h4_db h4_db vss {cwire}
Cw_h4_x h4_x vss {cwire}
Cw_h4_a h4_a vss {cwire}
Cw_h4_b h4_b vss {cwire}
Cw_h4_on h4_on vss {cwire}
Cw_h4_op h4_op vss {cwire}
Cw_h4_s h4_s vss {cwire}
Cw_h4_r h4_r vss {cwire}
Cw_h4_qa h4_qa vss {cwire}
Cw_h4_q h4_q vss {cwire}
Cw_h4_qb h4_qb vss {cwire}
Cw_h4_qc h4_qc vss {cwire}
Cw_harm_or harm_or vss {cwire}
Cw_harm_n harm_n vss {cwire}
.ends
