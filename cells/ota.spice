* Fully differential two-stage OTA with switched-capacitor CMFB
.subckt ota inp inn outp outn ib vcm p1 p1b p2 p2b vdd vss cside=34.5u

* bias
xmb ib ib vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.4p as=2.4p pd=9.2u ps=9.2u ; ib diode, weak inversion so the tail keeps 0.15 V at 0.45 V input
xmt tail ib vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=4.8p as=4.8p pd=18.4u ps=18.4u ; 2x the diode, 10 uA tail

* input pair and loads
xm1 gatep inp tail vss sg13_lv_nmos w=16u l=1u ng=4 ad=4.8p as=4.8p pd=18.4u ps=18.4u ; 16 um2 for flicker noise, gm/Id near 24
xm2 gaten inn tail vss sg13_lv_nmos w=16u l=1u ng=4 ad=4.8p as=4.8p pd=18.4u ps=18.4u ; 16 um2 for flicker noise, gm/Id near 24
xm3 gatep loadgate vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=3p as=3p pd=11.2u ps=11.2u ; wide for low Vsg, keeps the pair in saturation at 0.75 V input
xm4 gaten loadgate vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=3p as=3p pd=11.2u ps=11.2u ; wide for low Vsg, keeps the pair in saturation at 0.75 V input

* The loads see the first-stage common mode through two long triode devices, so that
* stage has a defined level while the SC loop trims the output stage.
xmr1 gatep vss loadgate vdd sg13_lv_pmos w=0.15u l=4u ad=0.05p as=0.05p pd=0.9u ps=0.9u ; 0.6 Mohm, narrow so the loadgate pole stays near 10 MHz
xmr2 gaten vss loadgate vdd sg13_lv_pmos w=0.15u l=4u ad=0.05p as=0.05p pd=0.9u ps=0.9u ; 0.6 Mohm, narrow so the loadgate pole stays near 10 MHz

* output stage
xm5 drivep gatep vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5 ad=7.5p as=7.5p pd=28u ps=28u ; 2.5x the load, 12.5 uA
xm7 driven gaten vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5 ad=7.5p as=7.5p pd=28u ps=28u ; 2.5x the load, 12.5 uA
xm6 drivep cmfb vss vss sg13_lv_nmos w=17u l=1u ng=4 ad=5.1p as=5.1p pd=19.4u ps=19.4u ; a little over 2x the ib diode, which centres the output common mode on vcm over the corners
xm8 driven cmfb vss vss sg13_lv_nmos w=17u l=1u ng=4 ad=5.1p as=5.1p pd=19.4u ps=19.4u ; matches xm6

* output resistors
* The load, the CMFB sense and the feedback network hang on the far side of these, so both
* loops pass through them and a loop bench can inject across them.
xrop drivep outp vss rppd w=2u l=1.5u b=0 ; about 230 ohm, pole above 400 MHz with 1.5 pF
xron driven outn vss rppd w=2u l=1.5u b=0 ; about 230 ohm, pole above 400 MHz with 1.5 pF

* Miller compensation
xrzp gatep zerop vss rppd w=0.5u l=11.5u b=0 ; 6 kohm, zero near the output pole
xrzn gaten zeron vss rppd w=0.5u l=11.5u b=0 ; 6 kohm, zero near the output pole
xccp zerop drivep cap_cmim w={cside} l={cside} ; 1.8 pF default, crossover near 7 MHz at beta 0.65
xccn zeron driven cap_cmim w={cside} l={cside} ; 1.8 pF default, crossover near 7 MHz at beta 0.65

* CMFB sense capacitors
xcsp cmfb outp cap_cmim w=8.2u l=8.2u ; 100 fF, twice the gate load of cmfb
xcsn cmfb outn cap_cmim w=8.2u l=8.2u ; 100 fF, twice the gate load of cmfb

* CMFB refresh capacitors, charged to vcm and ib in p1, across the sense caps in p2
xcrp topp botp cap_cmim w=8.2u l=8.2u ; 100 fF, the sense cap, so switch charge moves the common mode little
xcrn topn botn cap_cmim w=8.2u l=8.2u ; matches xcrp

xs1n botp p1 vcm vss sg13_lv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; L for threshold at vcm
xs1p botp p1b vcm vdd sg13_lv_pmos w=1u l=0.2u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; small cap, small switch
xs2n botn p1 vcm vss sg13_lv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; L for threshold at vcm
xs2p botn p1b vcm vdd sg13_lv_pmos w=1u l=0.2u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; small cap, small switch
xs3 topp p1 ib vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; minimum size for little charge, ib near 0.35 V keeps full drive
xs4 topn p1 ib vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; matches xs3

xs5n botp p2 outp vss sg13_lv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; output swings 0.3 to 0.9 V, so a TG
xs5p botp p2b outp vdd sg13_lv_pmos w=1u l=0.2u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; output swings 0.3 to 0.9 V, so a TG
xs6n botn p2 outn vss sg13_lv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; output swings 0.3 to 0.9 V, so a TG
xs6p botn p2b outn vdd sg13_lv_pmos w=1u l=0.2u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; output swings 0.3 to 0.9 V, so a TG
xs7 topp p2 cmfb vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; minimum size, cmfb near 0.35 V
xs8 topn p2 cmfb vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; matches xs7

* wire loads
xcw1 gatep vss cparasitic c=5f
xcw2 gaten vss cparasitic c=5f
xcw3 drivep vss cparasitic c=10f
xcw4 driven vss cparasitic c=10f
xcw5 cmfb vss cparasitic c=5f
xcw6 tail vss cparasitic c=5f
.ends ota
