* preamp OTA: PMOS telescopic first stage, NMOS common-source second stage
.subckt preamp_ota inp inn out vbp vcasn vcasp vdd vss

* tail and input pair
xm1 tail vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=20 ad=6p as=6.6p pd=46u ps=50.6u ; 20 PMOS units, 20 uA
xm2 d1 inp tail tail sg13_lv_pmos w=500u l=1u ng=100 ad=75p as=76.5p pd=530u ps=540.6u ; weak inversion, gm/Id near 29, Cgg 1.9 pF
xm3 d2 inn tail tail sg13_lv_pmos w=500u l=1u ng=100 ad=75p as=76.5p pd=530u ps=540.6u ; matches xm2

* PMOS cascodes
xm4 out1 vcasp d1 d1 sg13_lv_pmos w=100u l=1u ng=20 ad=15p as=16.5p pd=106u ps=116.6u ; same density as the pair, so vcasp sets the pair Vsd
xm5 d4 vcasp d2 d2 sg13_lv_pmos w=100u l=1u ng=20 ad=15p as=16.5p pd=106u ps=116.6u ; matches xm4

* wide-swing NMOS cascode mirror
xm6 d4 vcasn s6 vss sg13_lv_nmos w=20u l=1u ng=4 ad=3p as=4.5p pd=21.2u ps=31.8u ; cascode
xm7 out1 vcasn s7 vss sg13_lv_nmos w=20u l=1u ng=4 ad=3p as=4.5p pd=21.2u ps=31.8u ; cascode
xm8 s6 d4 vss vss sg13_lv_nmos w=40u l=20u ng=8 ad=6p as=7.5p pd=42.4u ps=53u ; long, gm/Id near 10 keeps its 1/f small at the input
xm9 s7 d4 vss vss sg13_lv_nmos w=40u l=20u ng=8 ad=6p as=7.5p pd=42.4u ps=53u ; matches xm8

* second stage
xm10 out out1 vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=1.5p as=3p pd=10.6u ps=21.2u ; gate lands inside the first-stage window
xm11 out vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=16 ad=4.8p as=5.4p pd=36.8u ps=41.4u ; 16 PMOS units, 16 uA

* Miller compensation
xrz out1 nz vss rppd w=1u l=15u b=0 ; about 1/gm of xm10
xcc nz out cap_cmim w=51.6u l=51.6u ; 4 pF, a quarter of the 16 pF before (R19): phase margin 109 deg at ss_cold, against 55
.ends preamp_ota
