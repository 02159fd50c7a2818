* two-phase non-overlapping clock with early p1 and comparator strobe
.subckt clockgen clk p1 p1b p1e p1eb p2 p2b cmp vdd vss

* Each phase group hangs on one slow node: one driver sits on the node, and the
* other goes through a squaring inverter beside it. The pair then switches one fast
* stage apart, where a complement taken from its phase would add a second stage.
* The NANDs take back p2b and p1b, and each NAND output is itself the delay stage
* of the gap.

* Keep a MIM load on every slow node. With gate loads alone, the next stage's
* gate-drain coupling kicks the node about 0.4 V past the rails at ss_cold and the
* transient stops with "timestep too small".

* clock input
xin clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; the p1 NAND alone, p2's takes clk
xip clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility

* p1 side: nand(clkb, p2b), low while p1 is on
xan1 a1 clkb an vss sg13_lv_nmos w=0.6u l=2u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; series pair, L=2u: the p2-to-p1 gap
xan2 an p2b vss vss sg13_lv_nmos w=0.6u l=2u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; series pair, L=2u: the p2-to-p1 gap
xap1 a1 clkb vdd vdd sg13_lv_pmos w=0.6u l=1u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; ends p1e, 2:1 for mobility
xap2 a1 p2b vdd vdd sg13_lv_pmos w=0.6u l=1u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; 2:1 for mobility
xa1c a1 vss cap_cmim w=14u l=14u ; 290 fF, holds the gap over 5 ns at ff_cold

* p1e lead
xdn e1 a1 vss vss sg13_lv_nmos w=0.3u l=1.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; as weak as one NAND branch
xdp e1 a1 vdd vdd sg13_lv_pmos w=0.6u l=1.5u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; 2:1 for equal edges
xe1c e1 vss cap_cmim w=13u l=13u ; 250 fF, holds the lead over 5 ns at ff_cold

* p2 side: nand(clk, p1b), low while p2 is on
xbn1 b1 clk bn vss sg13_lv_nmos w=0.6u l=2u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; as on the p1 side
xbn2 bn p1b vss vss sg13_lv_nmos w=0.6u l=2u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; as on the p1 side
xbp1 b1 clk vdd vdd sg13_lv_pmos w=0.6u l=1u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; as on the p1 side
xbp2 b1 p1b vdd vdd sg13_lv_pmos w=0.6u l=1u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; as on the p1 side
xb1c b1 vss cap_cmim w=14u l=14u ; 290 fF, as on a1

* p1e group from a1
xe1n p1e a1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 300 fF of switch gates and wire in about 1 ns
xe1p p1e a1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility
xe2n g1 a1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; squares the slow edge
xe2p g1 a1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility
xe3n p1eb g1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same load as p1e
xe3p p1eb g1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility

* p1 group and strobe from e1
xf1n p1b e1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 300 fF of switch gates and wire in about 1 ns
xf1p p1b e1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility
xf2n g2 e1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; squares the slow edge
xf2p g2 e1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility
xf3n p1 g2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same load as p1b
xf3p p1 g2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility
xf4n cmp g2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; comparator clock gates only, beside p1
xf4p cmp g2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility

* p2 group from b1
xg1n p2 b1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 300 fF of switch gates and wire in about 1 ns
xg1p p2 b1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 for mobility
xg2n g3 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; squares the slow edge
xg2p g3 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility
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
