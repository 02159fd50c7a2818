* preamp bias: beta multiplier with start-up, mirrors and vbin
.subckt bias vdd vss vcm vbin vpr vbp vbn vcasn vcasp ib1 ib2

* beta multiplier core, 1 uA a branch
xm1 vbn vbn vss vss sg13_lv_nmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; unit, weak inversion
xm2 vbp vbn ns vss sg13_lv_nmos w=32u l=2u ng=8 ad=4.8p as=6p pd=34.4u ps=43u ; 8 units for ln(8) across rs
xrs ns vss vss rppd w=0.5u l=140u b=0 ; about 73k, sets 1 uA
xm3 vbn vbp vdd vdd sg13_lv_pmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; PMOS unit, 1 uA
xm4 vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; PMOS unit, 1 uA

* start-up
xms1 nst vss vdd vdd sg13_lv_pmos w=0.15u l=40u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; weak pull-up, tens of nA
xms2 nst vbn vss vss sg13_lv_nmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; overpowers the pull-up once vbn is up
xms3 vbp nst vss vss sg13_lv_nmos w=0.5u l=1u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; kicks the PMOS mirror on

* cascode bias for the NMOS load mirror
xm5 vcasn vbp vdd vdd sg13_lv_pmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; PMOS unit, 1 uA
xm6 vcasn vcasn vss vss sg13_lv_nmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; strong inversion, puts the mirror bottoms near 0.2 V

* vbin follower and PMOS cascode bias
xm7 vdd vcm vbin vss sg13_lv_nmos w=20u l=1u ng=4 ad=3p as=4.5p pd=21.2u ps=31.8u ; weak inversion, vbin near 0.4 V leaves the tail its headroom
xrc vbin vcasp vss rppd w=0.5u l=145u b=0 ; 75k at 2 uA, the pair Vsd
xm8 vcasp vbn vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.2p as=2.4p pd=8.6u ps=17.2u ; 2 units, 2 uA

* pseudo-resistor gate bias
xm11 vpr vpr vbin vbin sg13_lv_pmos w=25u l=10u ng=25 ad=3.6p as=3.9p pd=33.2u ps=37.2u ; 25 pseudo-resistor elements in parallel
xm12 vpr vbn vss vss sg13_lv_nmos w=0.3u l=30u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; about 15 nA, so each element gets 0.6 nA

* modulator OTA references
xm9 ib1 vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=5 ad=1.8p as=1.8p pd=13.8u ps=13.8u ; 5 units, 5 uA
xm10 ib2 vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=3 ad=1.2p as=1.2p pd=9.2u ps=9.2u ; 3 units, 3 uA
.ends bias
