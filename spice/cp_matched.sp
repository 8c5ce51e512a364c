* Current-matched charge pump
.subckt cp_matched up dn en vctrl nbias pbias vdd vss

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

* Hold the dump node at vctrl with a follower that drives it through Ccc. The follower
* passes no DC, so the voltage on Ccc integrates the dump node's net current.
Nfi1 fd vctrl ft vss nmos_slvt l=40n nfin=4 m=4 $ input, vctrl; four in parallel halve the pair's offset
Nfi2 fo vdump ft vss nmos_slvt l=40n nfin=4 m=4 $ input, fed back; four, as the vctrl side
Nfl1 fd fd vdd vdd pmos_lvt l=40n nfin=6 m=4 $ mirror load; four in parallel for matching
Nfl2 fo fd vdd vdd pmos_lvt l=40n nfin=6 m=4 $ mirror load; four, as the diode
Nft ft nbias vss vss nmos_rvt l=100n nfin=16 m=10 $ tail of ten down units, enough for an unbalanced pulse
Ccc fo vdump {cscale*10p}
Cdump vdump vss {cscale*1p}

* sense the charge on Ccc, slow amplifier with a tail of a few tens of nA
Nsa sd fo st vss nmos_slvt l=100n nfin=2 m=2 $ follower output, weak inversion for gm per nA; two for matching
Nsb trim vdump st vss nmos_slvt l=100n nfin=2 m=2 $ dump node, two as the other input
Nsl1 sd sd vdd vdd pmos_rvt l=100n nfin=2 $ mirror load
Nsl2 trim sd vdd vdd pmos_rvt l=100n nfin=2 $ mirror load
Nst1 st nbias st1 vss nmos_rvt l=100n nfin=1 $ series stack for a tail far below one unit
Nst2 st1 nbias st2 vss nmos_rvt l=100n nfin=1 $ series stack for a tail far below one unit
Nst3 st2 nbias st3 vss nmos_rvt l=100n nfin=1 $ series stack for a tail far below one unit
Nst4 st3 nbias st4 vss nmos_rvt l=100n nfin=1 $ series stack for a tail far below one unit
Nst5 st4 nbias st5 vss nmos_rvt l=100n nfin=1 $ series stack for a tail far below one unit
Nst6 st5 nbias st6 vss nmos_rvt l=100n nfin=1 $ series stack for a tail far below one unit
Nst7 st6 nbias st7 vss nmos_rvt l=100n nfin=1 $ series stack for a tail far below one unit
Nst8 st7 nbias vss vss nmos_rvt l=100n nfin=1 $ series stack for a tail far below one unit

* integral path, preset near the balance level by the split at power-up
Rz trim zi {rscale*100k}
Ctrim trim vss {cscale*200f}
Czp zi vdd {cscale*0.7*10p}
Czn zi vss {cscale*0.3*10p}

* Split a tail between the up diode and vdd with a weak-inversion pair, so that the
* trim is a ratio of the band current. Gate half of the reference side from the
* amplifier's balance level and half from a fixed share of vdd. The balance level
* rises by about 23 mV from band 0 to band 7 and the up diode's drain by about 41 mV,
* which move the up current in opposite directions, and half of the first cancels the
* second, so the stored trim holds across a band step.
Ntr1 pup trim tr vss nmos_lvt l=100n nfin=4 m=4 $ trim side, low density for weak inversion; four for matching
Ntr2 vdd sd tr vss nmos_lvt l=100n nfin=4 m=2 $ reference side, the amplifier's balance level; two of the four
Ntr3 vdd tref tr vss nmos_lvt l=100n nfin=4 m=2 $ reference side, a fixed share of vdd; the other two

* Hold the fixed reference at two thirds of vdd, near the balance level at tt. The
* divider draws under 1 uA and its capacitor keeps the split's kickback off it.
Rtr1 vdd tref {rscale*300k}
Rtr2 tref vss {rscale*600k}
Ctr tref vss {cscale*200f}

* sink the split's tail
Ntt tr nbias vss vss nmos_rvt l=100n nfin=4 m=8 $ two down units, scales with the band

* fixed share of the up diode's current
Nmn pup nbias vss vss nmos_rvt l=100n nfin=4 m=12 $ three down units, scales with the band

* up diode, four units
Ndp pup pup vdd vdd pmos_rvt l=100n nfin=4 m=16 $ four up units of four devices
Cnb nbias vss {cscale*100f}
* pbias is not used here, the cap keeps the node defined
Cpb pbias vdd {cscale*10f}

* twenty-four up units, each four devices
Nu dup pup vdd vdd pmos_rvt l=100n nfin=4 m=96 $ 24 units of four, l as the diode for mirror accuracy

* twenty-four down units, each four devices
Nd ddn nbias vss vss nmos_rvt l=100n nfin=4 m=96 $ 24 units of four, l as the diode for mirror accuracy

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
Cw_fo fo vss {cwire}
Cw_vdump vdump vss {cwire}
Cw_ft ft vss {cwire}
Cw_st st vss {cwire}
Cw_sd sd vss {cwire}
Cw_trim trim vss {cwire}
Cw_zi zi vss {cwire}
Cw_tr tr vss {cwire}
Cw_tref tref vss {cwire}
Cw_pup pup vss {cwire}
.ends cp_matched
