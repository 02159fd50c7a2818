* two-phase non-overlapping clock with early p1 and comparator strobe
.subckt clockgen clk p1 p1b p1e p1eb p2 p2b cmp vdd vss

* Each phase's driver sits on a slow delay node beside a squaring inverter, which drives
* the complement's driver. The pair then switches one fast stage apart, where a
* complement taken from its phase would add a second stage in series.

* Keep a MIM load on every delay node, the NOR outputs included. With gate loads alone,
* the next stage's gate-drain coupling kicks the node about 0.4 V past the rails at
* ss_cold and the transient stops with "timestep too small".

* clock input
xin ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; the p2 NOR alone, p1's takes clk
xip ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility

* p1 side: nor(clk, p2), first delay stage
xan1 a1 clk vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; as weak as a delay stage
xan2 a1 p2 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; as weak as a delay stage
xap1 an clk vdd vdd sg13_lv_pmos w=1.2u l=0.5u ad=0.36p as=0.36p pd=3u ps=3u ; series pair, each twice a stage's PMOS
xap2 a1 p2 an vdd sg13_lv_pmos w=1.2u l=0.5u ad=0.36p as=0.36p pd=3u ps=3u ; series pair, each twice a stage's PMOS
xa1c a1 vss cap_cmim w=13u l=13u ; 250 fF, first half of the p2-to-p1 gap

* second stage to p1e
xd1n d1 a1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; weak enough that 250 fF gives about 3.5 ns at ff_hot
xd1p d1 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; 2:1 for equal edges
xd1c d1 vss cap_cmim w=13u l=13u ; 250 fF, second half of the gap

* p1e lead, two stages
xd2n e1 d1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; same stage as the gap
xd2p e1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; 2:1 for equal edges
xd2c e1 vss cap_cmim w=11.5u l=11.5u ; 200 fF, two stages hold 5 ns at ff_cold
xd3n d3 e1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; second half of the lead
xd3p d3 e1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; 2:1 for equal edges
xd3c d3 vss cap_cmim w=11.5u l=11.5u ; 200 fF, as on e1

* p2 side: nor(ckb, p1), first delay stage
xbn1 b1 ckb vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; as on the p1 side
xbn2 b1 p1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; as on the p1 side
xbp1 bn ckb vdd vdd sg13_lv_pmos w=1.2u l=0.5u ad=0.36p as=0.36p pd=3u ps=3u ; series pair, as on the p1 side
xbp2 b1 p1 bn vdd sg13_lv_pmos w=1.2u l=0.5u ad=0.36p as=0.36p pd=3u ps=3u ; series pair, as on the p1 side
xb1c b1 vss cap_cmim w=13u l=13u ; 250 fF, first half of the p1-to-p2 gap

* second stage to p2
xd5n d5 b1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; same stage as the p1 side, so both gaps match
xd5p d5 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; 2:1 for equal edges
xd5c d5 vss cap_cmim w=13u l=13u ; 250 fF, second half of the gap

* p1e group from d1
xe1n p1e d1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 300 fF of switch gates and wire in about 1 ns
xe1p p1e d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility
xe2n g1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; squares the slow delay-line edge
xe2p g1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility
xe3n p1eb g1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same load as p1e
xe3p p1eb g1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility

* p1 group and strobe from d3
xf1n p1 d3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 300 fF of switch gates and wire in about 1 ns
xf1p p1 d3 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility
xf2n cmp d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; comparator clock gates only, beside p1
xf2p cmp d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility
xf3n g2 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; squares the slow delay-line edge
xf3p g2 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility
xf4n p1b g2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same load as p1
xf4p p1b g2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility

* p2 group from d5
xg1n p2 d5 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 300 fF of switch gates and wire in about 1 ns
xg1p p2 d5 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility
xg2n g3 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; squares the slow delay-line edge
xg2p g3 d5 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility
xg3n p2b g3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same load as p2
xg3p p2b g3 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility

* wire loads
xcw1 p1 vss cparasitic c=20f ; runs to both integrators
xcw2 p1b vss cparasitic c=20f ; runs to both integrators
xcw3 p1e vss cparasitic c=20f ; runs to both integrators
xcw4 p1eb vss cparasitic c=20f ; runs to both integrators
xcw5 p2 vss cparasitic c=20f ; runs to both integrators
xcw6 p2b vss cparasitic c=20f ; runs to both integrators
.ends clockgen
