* Band-weighted charge pump
.subckt cp up dn en b0 b1 b2 vctrl nbias pbias vdd vss

* Gate the pump pulses with enable and widen them. The pulse's leading edge is driven
* hard and its trailing edge weakly in this stage and the next, so that both up and down
* pulses grow by the same amount (about 16 ps at tt) and reach the switches fully formed,
* even the shortest reset-overlap pulses. The whole input path is low vt.
Nnup1 nup up nx1 vss nmos_lvt l=20n nfin=8 $ strong leading edge
Nnup2 nx1 en vss vss nmos_lvt l=20n nfin=8 $ series pair of the nand, strong leading edge
Npup1 nup up vdd vdd pmos_lvt l=20n nfin=2 $ weak trailing edge widens the pulse
Npup2 nup en vdd vdd pmos_lvt l=20n nfin=2 $ parallel pull-up of the nand
Nndn1 ndn dn nx2 vss nmos_lvt l=20n nfin=8 $ copy of the up nand
Nndn2 nx2 en vss vss nmos_lvt l=20n nfin=8 $ copy of the up nand
Npdn1 ndn dn vdd vdd pmos_lvt l=20n nfin=2 $ copy of the up nand
Npdn2 ndn en vdd vdd pmos_lvt l=20n nfin=2 $ copy of the up nand

* Split each pulse into a true and a complement drive through the same stages, so that
* up and down see the same delay. The up switch takes the complement and the down switch
* the true output, and the other output of each side drives its steering switch.
Nup0p mup nup vdd vdd pmos_lvt l=20n nfin=12 $ strong leading edge
Nup0n mup nup vss vss nmos_lvt l=20n nfin=3 $ weak trailing edge widens the pulse
Nup1p kup mup vdd vdd pmos_lvt l=20n nfin=12 $ taper to the doubled switch drivers
Nup1n kup mup vss vss nmos_lvt l=20n nfin=12 $ taper to the doubled switch drivers
Nuptn lup vdd mup vss nmos_lvt l=20n nfin=12 $ complement branch, delay of the true inverter
Nuptp lup vss mup vdd pmos_lvt l=20n nfin=12 $ complement branch, delay of the true inverter
Nup2p tup kup vdd vdd pmos_lvt l=20n nfin=36 $ same as the switch drivers
Nup2n tup kup vss vss nmos_lvt l=20n nfin=28 $ same as the switch drivers
Nup3p gup lup vdd vdd pmos_lvt l=20n nfin=24 $ slow trailing edge lengthens the up pulse, zero error at ss
Nup3n gup lup vss vss nmos_lvt l=20n nfin=28 $ strong leading edge into the doubled switch
Ndn0p mdn ndn vdd vdd pmos_lvt l=20n nfin=12 $ copy of the up splitter
Ndn0n mdn ndn vss vss nmos_lvt l=20n nfin=3 $ copy of the up splitter
Ndn1p kdn mdn vdd vdd pmos_lvt l=20n nfin=12 $ copy of the up splitter
Ndn1n kdn mdn vss vss nmos_lvt l=20n nfin=12 $ copy of the up splitter
Ndntn ldn vdd mdn vss nmos_lvt l=20n nfin=12 $ copy of the up splitter
Ndntp ldn vss mdn vdd pmos_lvt l=20n nfin=12 $ copy of the up splitter
Ndn2p gdn kdn vdd vdd pmos_lvt l=20n nfin=12 $ slow leading edge shortens the down pulse, zero error at ss
Ndn2n gdn kdn vss vss nmos_lvt l=20n nfin=40 $ faster trailing edge, same reason
Ndn3p cdn ldn vdd vdd pmos_lvt l=20n nfin=36 $ copy of the up splitter
Ndn3n cdn ldn vss vss nmos_lvt l=20n nfin=28 $ copy of the up splitter

* Steer each source's current into the dump node between pulses, so that the source's
* drain stays near vctrl and almost no stored charge reaches vctrl at a pulse's start. The complement drives feed the steering switches.
Nstu vdump tup dup vdd pmos_slvt l=20n nfin=128 $ same as its switch, equal drop either way
Nstd vdump cdn ddn vss nmos_slvt l=20n nfin=96 $ same as the down switch, equal drop either way

* Keep the dummy gates on vctrl, which cancel part of each switch's gate-edge feedthrough.
Nswdu vctrl tup vctrl vss nmos_slvt l=20n nfin=96 $ gate of the down switch
Nswud vctrl cdn vctrl vdd pmos_slvt l=20n nfin=128 $ gate of the up switch

* Switch the summed currents onto vctrl. Super-low vt is needed because the switch source
* sits near vctrl and has under 0.3 V of gate drive at the far window end.
Nswu vctrl gup dup vdd pmos_slvt l=20n nfin=128 $ 30 mV at 300 uA at the window end, where the source has least headroom
Nswd vctrl gdn ddn vss nmos_slvt l=20n nfin=96 $ 30 mV at 300 uA at the window end, where the source has least headroom

* Hold the dump node at vctrl with a follower. While disabled both switches are steered
* here, so the switches see a reverse gate drive and almost no drain voltage.
Nfi1 fd vctrl ft vss nmos_slvt l=40n nfin=4 m=4 $ input, vctrl; four in parallel for matching
Nfi2 vdump vdump ft vss nmos_slvt l=40n nfin=4 m=4 $ input, fed back; four, as the vctrl side
Nfl1 fd fd vdd vdd pmos_lvt l=40n nfin=6 m=4 $ mirror load; four in parallel for matching
Nfl2 vdump fd vdd vdd pmos_lvt l=40n nfin=6 m=4 $ mirror load; four in parallel for matching
Nft ft nbias vss vss nmos_rvt l=100n nfin=32 m=10 $ tail of ten down units, enough for an unbalanced pulse
Cdump vdump vss {cscale*1p}

* Give the dump node a DC path to vctrl, because with a switch held on the operating point
* failed to converge at ff without it. It adds under 0.5 nA for the follower's worst offset.
Rdump vdump vctrl {rscale*100meg}

* select the legs from the inverted band bits and enable
Nienp enn en vdd vdd pmos_rvt l=20n nfin=1 $ static select
Nienn enn en vss vss nmos_rvt l=20n nfin=1 $ static select
Nsel1p1 sx1 b0 vdd vdd pmos_rvt l=20n nfin=1 $ static select
Nsel1p2 sn1 enn sx1 vdd pmos_rvt l=20n nfin=1 $ static select
Nsel1n1 sn1 b0 vss vss nmos_rvt l=20n nfin=1 $ static select
Nsel1n2 sn1 enn vss vss nmos_rvt l=20n nfin=1 $ static select
Nsel1ip sp1 sn1 vdd vdd pmos_rvt l=20n nfin=1 $ static select
Nsel1in sp1 sn1 vss vss nmos_rvt l=20n nfin=1 $ static select
Nsel2p1 sx2 b1 vdd vdd pmos_rvt l=20n nfin=1 $ static select
Nsel2p2 sn2 enn sx2 vdd pmos_rvt l=20n nfin=1 $ static select
Nsel2n1 sn2 b1 vss vss nmos_rvt l=20n nfin=1 $ static select
Nsel2n2 sn2 enn vss vss nmos_rvt l=20n nfin=1 $ static select
Nsel2ip sp2 sn2 vdd vdd pmos_rvt l=20n nfin=1 $ static select
Nsel2in sp2 sn2 vss vss nmos_rvt l=20n nfin=1 $ static select
Nsel3p1 sx3 b2 vdd vdd pmos_rvt l=20n nfin=1 $ static select
Nsel3p2 sn3 enn sx3 vdd pmos_rvt l=20n nfin=1 $ static select
Nsel3n1 sn3 b2 vss vss nmos_rvt l=20n nfin=1 $ static select
Nsel3n2 sn3 enn vss vss nmos_rvt l=20n nfin=1 $ static select
Nsel3ip sp3 sn3 vdd vdd pmos_rvt l=20n nfin=1 $ static select
Nsel3in sp3 sn3 vss vss nmos_rvt l=20n nfin=1 $ static select

* up legs of 10, 2, 4 and 8 units, each unit a separate device
Nlu0 su0 enn vdd vdd pmos_rvt l=20n nfin=320 $ leg select, 32 fins a unit, under 10 mV
Nu0 dup pbias su0 vdd pmos_rvt l=100n nfin=48 m=10 $ 48 fins of the pbias diode, low density for a low saturation voltage; ten fixed legs
Nlu1 su1 sp1 vdd vdd pmos_rvt l=20n nfin=64 $ leg select, 32 fins a unit, under 10 mV
Nu1 dup pbias su1 vdd pmos_rvt l=100n nfin=48 m=2 $ 48 fins of the pbias diode, low density for a low saturation voltage; two legs, band bit 0
Nlu2 su2 sp2 vdd vdd pmos_rvt l=20n nfin=128 $ leg select, 32 fins a unit, under 10 mV
Nu2 dup pbias su2 vdd pmos_rvt l=100n nfin=48 m=4 $ 48 fins of the pbias diode, low density for a low saturation voltage; four legs, band bit 1
Nlu3 su3 sp3 vdd vdd pmos_rvt l=20n nfin=256 $ leg select, 32 fins a unit, under 10 mV
Nu3 dup pbias su3 vdd pmos_rvt l=100n nfin=48 m=8 $ 48 fins of the pbias diode, low density for a low saturation voltage; eight legs, band bit 2

* down legs, the mirror image of the up legs
Nld0 sd0 en vss vss nmos_rvt l=20n nfin=320 $ leg select, 32 fins a unit, under 10 mV
Nd0 ddn nbias sd0 vss nmos_rvt l=100n nfin=32 m=10 $ 32 fins of the nbias diode, low density for a low saturation voltage; ten fixed legs
Nld1 sd1 sn1 vss vss nmos_rvt l=20n nfin=64 $ leg select, 32 fins a unit, under 10 mV
Nd1 ddn nbias sd1 vss nmos_rvt l=100n nfin=32 m=2 $ 32 fins of the nbias diode, low density for a low saturation voltage; two legs, band bit 0
Nld2 sd2 sn2 vss vss nmos_rvt l=20n nfin=128 $ leg select, 32 fins a unit, under 10 mV
Nd2 ddn nbias sd2 vss nmos_rvt l=100n nfin=32 m=4 $ 32 fins of the nbias diode, low density for a low saturation voltage; four legs, band bit 1
Nld3 sd3 sn3 vss vss nmos_rvt l=20n nfin=256 $ leg select, 32 fins a unit, under 10 mV
Nd3 ddn nbias sd3 vss nmos_rvt l=100n nfin=32 m=8 $ 32 fins of the nbias diode, low density for a low saturation voltage; eight legs, band bit 2

* Hold the source gates against the switch edges coupled through their drains.
Cdp pbias vdd {cscale*100f}
Cdn nbias vss {cscale*100f}

* wire load
Cw_nup nup vss {cwire}
Cw_ndn ndn vss {cwire}
Cw_nx1 nx1 vss {cwire}
Cw_nx2 nx2 vss {cwire}
Cw_mup mup vss {cwire}
Cw_kup kup vss {cwire}
Cw_gup gup vss {cwire}
Cw_mdn mdn vss {cwire}
Cw_kdn kdn vss {cwire}
Cw_lup lup vss {cwire}
Cw_ldn ldn vss {cwire}
Cw_tup tup vss {cwire}
Cw_cdn cdn vss {cwire}
Cw_gdn gdn vss {cwire}
Cw_dup dup vss {cwire}
Cw_ddn ddn vss {cwire}
Cw_fd fd vss {cwire}
Cw_vdump vdump vss {cwire}
Cw_ft ft vss {cwire}
Cw_enn enn vss {cwire}
Cw_sx1 sx1 vss {cwire}
Cw_sx2 sx2 vss {cwire}
Cw_sx3 sx3 vss {cwire}
Cw_sn1 sn1 vss {cwire}
Cw_sn2 sn2 vss {cwire}
Cw_sn3 sn3 vss {cwire}
Cw_sp1 sp1 vss {cwire}
Cw_sp2 sp2 vss {cwire}
Cw_sp3 sp3 vss {cwire}
Cw_su0 su0 vss {cwire}
Cw_su1 su1 vss {cwire}
Cw_su2 su2 vss {cwire}
Cw_su3 su3 vss {cwire}
Cw_sd0 sd0 vss {cwire}
Cw_sd1 sd1 vss {cwire}
Cw_sd2 sd2 vss {cwire}
Cw_sd3 sd3 vss {cwire}
.ends cp
