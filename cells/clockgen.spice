* two-phase non-overlapping clock with early p1 and comparator strobe
.subckt clockgen clk p1 p1b p1e p1eb p2 p2b cmp vdd vss

* clock input
xin1 ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; sharpens the bench edge
xip1 ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility
xin2 ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; drives one NOR input
xip2 ck ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility

* p1 side: nor(ck, p2)
xan1 a1 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; light load, the delay line's gate
xan2 a1 p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; light load, the delay line's gate
xap1 an ck vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; series pair, 3x the NMOS
xap2 a1 p2 an vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; series pair, 3x the NMOS

* p1 delay to p1e
* Keep a MIM load on every delay node. With gate loads alone, the next stage's gate-drain
* coupling kicks the node about 0.4 V past the rails at ss_cold and the transient stops
* with "timestep too small".
xd1n d1 a1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; weak enough that 250 fF gives about 3.5 ns at ff_hot
xd1p d1 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; 2:1 for equal edges
xd1c d1 vss cap_cmim w=13u l=13u ; 250 fF, far above the next gate
xd2n e1 d1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; second half of the p2-to-p1 gap
xd2p e1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; 2:1 for equal edges
xd2c e1 vss cap_cmim w=13u l=13u ; 250 fF, same as d1

* p1e delay to p1
xd3n d3 e1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; same stage as the gap, on a smaller load
xd3p d3 e1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; 2:1 for equal edges
xd3c d3 vss cap_cmim w=11.5u l=11.5u ; 200 fF, p1 trails p1e by over 5 ns at ff_cold
xd4n e2 d3 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; second half of the p1e advance
xd4p e2 d3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; 2:1 for equal edges
xd4c e2 vss cap_cmim w=11.5u l=11.5u ; 200 fF, same as d3

* p2 side: nor(ckb, p1)
xbn1 b1 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; light load, the delay line's gate
xbn2 b1 p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; light load, the delay line's gate
xbp1 bn ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; series pair, 3x the NMOS
xbp2 b1 p1 bn vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; series pair, 3x the NMOS

* p2 delay
xd5n d5 b1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; same stage as the p1 side, so both gaps match
xd5p d5 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; 2:1 for equal edges
xd5c d5 vss cap_cmim w=13u l=13u ; 250 fF, as on d1
xd6n e3 d5 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; second half of the p1-to-p2 gap
xd6p e3 d5 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; 2:1 for equal edges
xd6c e3 vss cap_cmim w=13u l=13u ; 250 fF, as on d1

* p1e drivers
xe1n g1 e1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; squares the slow delay-line edge
xe1p g1 e1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility
xe2n p1e g1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 300 fF of switch gates and wire in about 1 ns
xe2p p1e g1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility
xe3n h1 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; restores polarity for the complement
xe3p h1 g1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility
xe4n p1eb h1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same load as p1e
xe4p p1eb h1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility

* p1 and cmp drivers
xf1n g2 e2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; squares the slow delay-line edge
xf1p g2 e2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility
xf2n p1 g2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 300 fF of switch gates and wire in about 1 ns
xf2p p1 g2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility
xf3n h2 g2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; restores polarity for the complement
xf3p h2 g2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility
xf4n p1b h2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same load as p1
xf4p p1b h2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility
xf5n cmp g2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; comparator clock gates only
xf5p cmp g2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility

* p2 drivers
xg1n g3 e3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; squares the slow delay-line edge
xg1p g3 e3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility
xg2n p2 g3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 300 fF of switch gates and wire in about 1 ns
xg2p p2 g3 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility
xg3n h3 g3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; restores polarity for the complement
xg3p h3 g3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility
xg4n p2b h3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same load as p2
xg4p p2b h3 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility

* wire loads
xcw1 p1 vss cparasitic c=20f ; runs to both integrators
xcw2 p1b vss cparasitic c=20f ; runs to both integrators
xcw3 p1e vss cparasitic c=20f ; runs to both integrators
xcw4 p1eb vss cparasitic c=20f ; runs to both integrators
xcw5 p2 vss cparasitic c=20f ; runs to both integrators
xcw6 p2b vss cparasitic c=20f ; runs to both integrators
.ends clockgen
