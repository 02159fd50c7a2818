* StrongARM comparator with NAND set-reset latch
.subckt comparator inp inn clk bit bitb vdd vss

* input pair and tail
xm1 x inp tail vss sg13_lv_nmos w=4u l=0.3u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; L 0.3u keeps Vth low enough for a 0.6 V input at ss_cold
xm2 y inn tail vss sg13_lv_nmos w=4u l=0.3u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; matches xm1
xmt tail clk vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; strong tail, short evaluation

* cross-coupled pair
xm3 outn outp x vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; regeneration, small to keep node caps low
xm4 outp outn y vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; matches xm3
xm5 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; regeneration
xm6 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; matches xm5

* precharge
xr1 outn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; resets within the low phase, little load
xr2 outp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; matches xr1
xr3 x clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; clears memory on the pair drains
xr4 y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; matches xr3

* latch input buffers
xi1n un outn vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; equal, state-free loads on outn and outp
xi1p un outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; 2:1 for mobility
xi2n sn un vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; restores polarity for the NAND latch
xi2p sn un vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; 2:1 for mobility
xi3n up outp vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; matches xi1n
xi3p up outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; matches xi1p
xi4n rn up vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; matches xi2n
xi4p rn up vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; matches xi2p

* set-reset latch
xs1n q sn s1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; set input, active low
xs2n s1 qb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; series pull-down
xs1p q sn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; minimum pull-up
xs2p q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; weak pull-up
xs3n qb rn s2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; mirror of the q side
xs4n s2 q vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; series pull-down
xs3p qb rn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; weak pull-up
xs4p qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; weak pull-up

* output buffers
xb1n qi q vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; isolates the latch from the DAC load
xb1p qi q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; 2:1 for mobility
xb2n bit qi vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; eight DAC switch gates plus the logic input
xb2p bit qi vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 2:1 for mobility
xb3n qbi qb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; same as the bit side
xb3p qbi qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u ; 2:1 for mobility
xb4n bitb qbi vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; eight DAC switch gates
xb4p bitb qbi vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 2:1 for mobility

* wire loads
xcw1 bit vss cparasitic c=20f ; runs to both integrators and the logic
xcw2 bitb vss cparasitic c=20f ; runs to both integrators
.ends comparator
