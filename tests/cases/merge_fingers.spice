* input pair slice, written by hand
.subckt pair d1 d2 g1 g2 tail vss
X1 d1 g1 tail tail sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X2 tail g1 d1 tail sg13_lv_pmos ad=3p pd=8u as=5p ps=12u w=5u l=1u pre_layout=0
C1 d1 vss 59f
X3 d1 g1 tail tail sg13_lv_pmos ad=7p pd=16u as=11p
+ ps=20u w=5u l=1u pre_layout=0
X4 tail g1 d1 tail sg13_lv_pmos ad=13p pd=24u as=17p ps=30u w=5u l=1u pre_layout=0
X5 d2 g2 tail tail sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X6 d2 g2 tail tail sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=3u pre_layout=0
X7 tail tail tail tail sg13_lv_pmos ad=1.7p pd=10.68u as=0.2479n ps=1.33928m w=5u l=1u pre_layout=0
Rfloat0 d2 0
+ 1e15
X8 g1 g2 cap_cmim l=7.63u w=7.63u
X9 vss g2 d2 vss sg13_lv_nmos ad=0.6p pd=3.2u as=1.2p ps=6.4u w=4u l=1u ng=2 pre_layout=0
X10 d2 g2 vss vss sg13_lv_nmos ad=0.4p pd=2.5u as=0.3p ps=1.5u w=2u l=1u pre_layout=0
.ends pair
