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
Nfi1_1 fd vctrl ft vss nmos_slvt l=40n nfin=4 $ input, vctrl, repeated for matching
Nfi1_2 fd vctrl ft vss nmos_slvt l=40n nfin=4 $ input, vctrl, repeated for matching
Nfi1_3 fd vctrl ft vss nmos_slvt l=40n nfin=4 $ input, vctrl, repeated for matching
Nfi1_4 fd vctrl ft vss nmos_slvt l=40n nfin=4 $ input, vctrl, repeated for matching
Nfi2_1 fo vdump ft vss nmos_slvt l=40n nfin=4 $ input, fed back, repeated for matching
Nfi2_2 fo vdump ft vss nmos_slvt l=40n nfin=4 $ input, fed back, repeated for matching
Nfi2_3 fo vdump ft vss nmos_slvt l=40n nfin=4 $ input, fed back, repeated for matching
Nfi2_4 fo vdump ft vss nmos_slvt l=40n nfin=4 $ input, fed back, repeated for matching
Nfl1_1 fd fd vdd vdd pmos_lvt l=40n nfin=6 $ mirror load, repeated for matching
Nfl1_2 fd fd vdd vdd pmos_lvt l=40n nfin=6 $ mirror load, repeated for matching
Nfl1_3 fd fd vdd vdd pmos_lvt l=40n nfin=6 $ mirror load, repeated for matching
Nfl1_4 fd fd vdd vdd pmos_lvt l=40n nfin=6 $ mirror load, repeated for matching
Nfl2_1 fo fd vdd vdd pmos_lvt l=40n nfin=6 $ mirror load, repeated for matching
Nfl2_2 fo fd vdd vdd pmos_lvt l=40n nfin=6 $ mirror load, repeated for matching
Nfl2_3 fo fd vdd vdd pmos_lvt l=40n nfin=6 $ mirror load, repeated for matching
Nfl2_4 fo fd vdd vdd pmos_lvt l=40n nfin=6 $ mirror load, repeated for matching
Nft1 ft nbias vss vss nmos_rvt l=100n nfin=16 $ ten down units, enough for an unbalanced pulse
Nft2 ft nbias vss vss nmos_rvt l=100n nfin=16 $ ten down units, enough for an unbalanced pulse
Nft3 ft nbias vss vss nmos_rvt l=100n nfin=16 $ ten down units, enough for an unbalanced pulse
Nft4 ft nbias vss vss nmos_rvt l=100n nfin=16 $ ten down units, enough for an unbalanced pulse
Nft5 ft nbias vss vss nmos_rvt l=100n nfin=16 $ ten down units, enough for an unbalanced pulse
Nft6 ft nbias vss vss nmos_rvt l=100n nfin=16 $ ten down units, enough for an unbalanced pulse
Nft7 ft nbias vss vss nmos_rvt l=100n nfin=16 $ ten down units, enough for an unbalanced pulse
Nft8 ft nbias vss vss nmos_rvt l=100n nfin=16 $ ten down units, enough for an unbalanced pulse
Nft9 ft nbias vss vss nmos_rvt l=100n nfin=16 $ ten down units, enough for an unbalanced pulse
Nft10 ft nbias vss vss nmos_rvt l=100n nfin=16 $ ten down units, enough for an unbalanced pulse
Ccc fo vdump {cscale*10p}
Cdump vdump vss {cscale*1p}

* sense the charge on Ccc, slow amplifier with a tail of a few tens of nA
Nsa1 sd fo st vss nmos_slvt l=100n nfin=2 $ follower output, weak inversion for gm per nA
Nsa2 sd fo st vss nmos_slvt l=100n nfin=2 $ follower output, weak inversion for gm per nA
Nsb1 trim vdump st vss nmos_slvt l=100n nfin=2 $ dump node, matched to the other input
Nsb2 trim vdump st vss nmos_slvt l=100n nfin=2 $ dump node, matched to the other input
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
Ntr1_1 pup trim tr vss nmos_lvt l=100n nfin=4 $ trim side, low density for weak inversion
Ntr1_2 pup trim tr vss nmos_lvt l=100n nfin=4 $ trim side, low density for weak inversion
Ntr1_3 pup trim tr vss nmos_lvt l=100n nfin=4 $ trim side, low density for weak inversion
Ntr1_4 pup trim tr vss nmos_lvt l=100n nfin=4 $ trim side, low density for weak inversion
Ntr2_1 vdd sd tr vss nmos_lvt l=100n nfin=4 $ reference side, the amplifier's balance level
Ntr2_2 vdd sd tr vss nmos_lvt l=100n nfin=4 $ reference side, the amplifier's balance level
Ntr2_3 vdd tref tr vss nmos_lvt l=100n nfin=4 $ reference side, a fixed share of vdd
Ntr2_4 vdd tref tr vss nmos_lvt l=100n nfin=4 $ reference side, a fixed share of vdd

* Hold the fixed reference at two thirds of vdd, near the balance level at tt. The
* divider draws under 1 uA and its capacitor keeps the split's kickback off it.
Rtr1 vdd tref {rscale*300k}
Rtr2 tref vss {rscale*600k}
Ctr tref vss {cscale*200f}

* sink the split's tail
Ntt1 tr nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Ntt2 tr nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Ntt3 tr nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Ntt4 tr nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Ntt5 tr nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Ntt6 tr nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Ntt7 tr nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Ntt8 tr nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band

* fixed share of the up diode's current
Nmn1 pup nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Nmn2 pup nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Nmn3 pup nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Nmn4 pup nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Nmn5 pup nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Nmn6 pup nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Nmn7 pup nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Nmn8 pup nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Nmn9 pup nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Nmn10 pup nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Nmn11 pup nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band
Nmn12 pup nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, scales with the band

* up diode, four units
Ndp1 pup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit
Ndp2 pup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit
Ndp3 pup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit
Ndp4 pup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit
Ndp5 pup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit
Ndp6 pup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit
Ndp7 pup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit
Ndp8 pup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit
Ndp9 pup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit
Ndp10 pup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit
Ndp11 pup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit
Ndp12 pup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit
Ndp13 pup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit
Ndp14 pup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit
Ndp15 pup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit
Ndp16 pup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit
Cnb nbias vss {cscale*100f}
* pbias is not used here, the cap keeps the node defined
Cpb pbias vdd {cscale*10f}

* twenty-four up units, each four devices
Nu1_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu1_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu1_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu1_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu2_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu2_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu2_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu2_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu3_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu3_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu3_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu3_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu4_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu4_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu4_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu4_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu5_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu5_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu5_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu5_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu6_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu6_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu6_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu6_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu7_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu7_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu7_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu7_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu8_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu8_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu8_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu8_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu9_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu9_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu9_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu9_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu10_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu10_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu10_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu10_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu11_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu11_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu11_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu11_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu12_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu12_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu12_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu12_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu13_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu13_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu13_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu13_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu14_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu14_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu14_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu14_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu15_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu15_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu15_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu15_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu16_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu16_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu16_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu16_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu17_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu17_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu17_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu17_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu18_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu18_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu18_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu18_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu19_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu19_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu19_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu19_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu20_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu20_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu20_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu20_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu21_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu21_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu21_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu21_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu22_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu22_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu22_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu22_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu23_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu23_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu23_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu23_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu24_1 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu24_2 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu24_3 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching
Nu24_4 dup pup vdd vdd pmos_rvt l=100n nfin=4 $ a quarter of an up unit, repeated for matching

* twenty-four down units, each four devices
Nd1_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd1_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd1_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd1_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd2_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd2_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd2_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd2_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd3_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd3_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd3_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd3_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd4_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd4_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd4_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd4_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd5_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd5_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd5_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd5_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd6_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd6_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd6_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd6_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd7_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd7_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd7_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd7_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd8_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd8_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd8_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd8_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd9_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd9_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd9_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd9_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd10_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd10_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd10_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd10_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd11_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd11_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd11_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd11_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd12_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd12_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd12_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd12_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd13_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd13_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd13_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd13_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd14_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd14_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd14_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd14_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd15_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd15_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd15_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd15_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd16_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd16_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd16_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd16_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd17_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd17_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd17_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd17_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd18_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd18_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd18_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd18_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd19_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd19_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd19_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd19_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd20_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd20_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd20_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd20_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd21_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd21_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd21_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd21_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd22_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd22_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd22_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd22_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd23_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd23_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd23_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd23_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd24_1 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd24_2 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd24_3 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching
Nd24_4 ddn nbias vss vss nmos_rvt l=100n nfin=4 $ a quarter of a down unit, repeated for matching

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
