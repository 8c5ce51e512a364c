* Gated spine driver
.subckt obuf in en out gate_on vdd vss

* line inverse for the latch and the flops
Nckp clk_n in vdd vdd pmos_rvt l=20n nfin=1 $ minimum, loads the line lightly
Nckn clk_n in vss vss nmos_rvt l=20n nfin=1 $ minimum, loads the line lightly

* flop clock, a copy of the line
Nckbp clk clk_n vdd vdd pmos_rvt l=20n nfin=1 $ eight minimum gates
Nckbn clk clk_n vss vss nmos_rvt l=20n nfin=1 $ eight minimum gates

* enable synchroniser, two flops on the line's falling edge
* The enable comes from the reference domain at any phase of the line. The first flop may go
* metastable and gets a whole line cycle to settle before the second samples it. The second
* changes just after the line falls, half a cycle before the latch below closes.
* first flop, master open while the line is high
Ns1mn en clk s1m vss nmos_rvt l=20n nfin=1 $ minimum, en is slow
Ns1mp en clk_n s1m vdd pmos_rvt l=20n nfin=1 $ minimum, en is slow
Ns1mip s1m_n s1m vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ns1min s1m_n s1m vss vss nmos_rvt l=20n nfin=1 $ minimum
Ns1mbp s1m_b s1m_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum, feeds back and drives the slave
Ns1mbn s1m_b s1m_n vss vss nmos_rvt l=20n nfin=1 $ minimum, feeds back and drives the slave
Ns1mhn s1m_b clk_n s1m vss nmos_rvt l=20n nfin=1 $ keeper, closed while the line is low
Ns1mhp s1m_b clk s1m vdd pmos_rvt l=20n nfin=1 $ keeper, closed while the line is low
* first flop, slave open while the line is low
Ns1sn s1m_b clk_n s1s vss nmos_rvt l=20n nfin=1 $ minimum
Ns1sp s1m_b clk s1s vdd pmos_rvt l=20n nfin=1 $ minimum
Ns1sip s1s_n s1s vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ns1sin s1s_n s1s vss vss nmos_rvt l=20n nfin=1 $ minimum
Ns1sbp sync1 s1s_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum, feeds back and drives the second flop
Ns1sbn sync1 s1s_n vss vss nmos_rvt l=20n nfin=1 $ minimum, feeds back and drives the second flop
Ns1shn sync1 clk s1s vss nmos_rvt l=20n nfin=1 $ keeper, closed while the line is high
Ns1shp sync1 clk_n s1s vdd pmos_rvt l=20n nfin=1 $ keeper, closed while the line is high

* second flop, master open while the line is high
Ns2mn sync1 clk s2m vss nmos_rvt l=20n nfin=1 $ minimum
Ns2mp sync1 clk_n s2m vdd pmos_rvt l=20n nfin=1 $ minimum
Ns2mip s2m_n s2m vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ns2min s2m_n s2m vss vss nmos_rvt l=20n nfin=1 $ minimum
Ns2mbp s2m_b s2m_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum, feeds back and drives the slave
Ns2mbn s2m_b s2m_n vss vss nmos_rvt l=20n nfin=1 $ minimum, feeds back and drives the slave
Ns2mhn s2m_b clk_n s2m vss nmos_rvt l=20n nfin=1 $ keeper, closed while the line is low
Ns2mhp s2m_b clk s2m vdd pmos_rvt l=20n nfin=1 $ keeper, closed while the line is low
* second flop, slave open while the line is low
Ns2sn s2m_b clk_n s2s vss nmos_rvt l=20n nfin=1 $ minimum
Ns2sp s2m_b clk s2s vdd pmos_rvt l=20n nfin=1 $ minimum
Ns2sip s2s_n s2s vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ns2sin s2s_n s2s vss vss nmos_rvt l=20n nfin=1 $ minimum
Ns2sbp en_sync s2s_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum, settles in the line's low half
Ns2sbn en_sync s2s_n vss vss nmos_rvt l=20n nfin=1 $ minimum, settles in the line's low half
Ns2shn en_sync clk s2s vss nmos_rvt l=20n nfin=1 $ keeper, closed while the line is high
Ns2shp en_sync clk_n s2s vdd pmos_rvt l=20n nfin=1 $ keeper, closed while the line is high

* retimed enable for the detector's release
Ngo1p gate_on_n en_sync vdd vdd pmos_rvt l=20n nfin=1 $ minimum, light load on the retimed enable
Ngo1n gate_on_n en_sync vss vss nmos_rvt l=20n nfin=1 $ minimum, light load on the retimed enable
Ngo2p gate_on gate_on_n vdd vdd pmos_rvt l=20n nfin=2 $ drives the release gate and its wire
Ngo2n gate_on gate_on_n vss vss nmos_rvt l=20n nfin=2 $ drives the release gate and its wire

* enable latch, open while the line is low
* Transmission gates rather than clocked stacks, so that no internal node sits between two
* off devices, where the operating point of a large deck failed to converge.
Nlatn en_sync clk_n latch vss nmos_rvt l=20n nfin=1 $ minimum, the enable is retimed
Nlatp en_sync in latch vdd pmos_rvt l=20n nfin=1 $ minimum, the enable is retimed
Ninvp latch_n latch vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ninvn latch_n latch vss vss nmos_rvt l=20n nfin=1 $ minimum
Nbufp gate latch_n vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nbufn gate latch_n vss vss nmos_rvt l=20n nfin=1 $ minimum
Nholdn gate in latch vss nmos_rvt l=20n nfin=1 $ feedback, closed while the line is high
Nholdp gate clk_n latch vdd pmos_rvt l=20n nfin=1 $ feedback, closed while the line is high

* line and latched enable
* The line's first stage takes the receiver's fast edges, so its rise is about 25 ps quicker than
* that of a later stage, which waits on a slow starved fall, and the line's high pulse comes out
* about 5 % of its delay short. The gate trips low to win that back on the line's slow fall, which
* scales with the line's delay, and holds the spine's nominal duty within 1 point of 50 % at 2.0
* and 3.2 GHz at every corner.
Nap1 and_n in vdd vdd pmos_rvt l=20n nfin=1 m=2 $ weak, so the gate trips low on the line's fall; two one-fin repeats for matching, since the trip point sits on a slow edge
Nap2 and_n gate vdd vdd pmos_rvt l=20n nfin=3 $ drives the first taper stage while the spine is gated off
Nan1 and_n in an1 vss nmos_rvt l=20n nfin=1 m=7 $ series pair, 3.5 times the PMOS for the low trip point; seven one-fin repeats for matching
Nan2 an1 gate vss vss nmos_rvt l=20n nfin=1 m=7 $ series pair, 3.5 times the PMOS for the low trip point; seven one-fin repeats for matching

* taper to the spine
* One-fin repeats, so that each stage's threshold error is averaged.
Nt1p t1 and_n vdd vdd pmos_rvt l=20n nfin=1 m=6 $ taper about 3.5; six repeats
Nt1n t1 and_n vss vss nmos_rvt l=20n nfin=1 m=6 $ taper about 3.5; six repeats
Nt2p t2_n t1 vdd vdd pmos_rvt l=20n nfin=1 m=20 $ taper about 3.5; 20 repeats
Nt2n t2_n t1 vss vss nmos_rvt l=20n nfin=1 m=20 $ taper about 3.5; 20 repeats
Nt3p out t2_n vdd vdd pmos_rvt l=20n nfin=1 m=72 $ 100 fF spine, 26 ps 20-80 % at tt; 72 repeats
Nt3n out t2_n vss vss nmos_rvt l=20n nfin=1 m=72 $ 100 fF spine, 26 ps 20-80 % at tt; 72 repeats

Cw_clk_n clk_n vss {cwire}
Cw_clk clk vss {cwire}
Cw_s1m s1m vss {cwire}
Cw_s1m_n s1m_n vss {cwire}
Cw_s1m_b s1m_b vss {cwire}
Cw_s1s s1s vss {cwire}
Cw_s1s_n s1s_n vss {cwire}
Cw_sync1 sync1 vss {cwire}
Cw_s2m s2m vss {cwire}
Cw_s2m_n s2m_n vss {cwire}
Cw_s2m_b s2m_b vss {cwire}
Cw_s2s s2s vss {cwire}
Cw_s2s_n s2s_n vss {cwire}
Cw_en_sync en_sync vss {cwire}
Cw_gate_on_n gate_on_n vss {cwire}
Cw_latch latch vss {cwire}
Cw_latch_n latch_n vss {cwire}
Cw_gate gate vss {cwire}
Cw_and_n and_n vss {cwire}
Cw_an1 an1 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2_n t2_n vss {cwire}
.ends
