* modulator input select and test buffers
.subckt testmux pre vcm testp testn test mrst sp sn tst tstb rst rstb vdd vss

* test buffers
xtn1 t1 test vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; input stage, one gate load on the pin
xtp1 t1 test vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility
xtn2 tst t1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; four TG gates and the tst pin
xtp2 tst t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 2:1 for mobility
xtn3 tstb tst vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; four TG gates and the tstb pin
xtp3 tstb tst vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 2:1 for mobility

* reset buffers
xrn1 m1 mrst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; input stage, light load on the logic output
xrp1 m1 mrst vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2:1 for mobility
xrn2 rst m1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; eight 2u reset TG gates plus wire, under 1 ns
xrp2 rst m1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 2:1 for mobility
xrn3 rstb rst vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; same load as rst
xrp3 rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 2:1 for mobility

* recording path
xsn1 pre tstb sp vss sg13_lv_nmos w=2u l=0.3u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; L 0.3u avoids the short-channel Vth rise, Ron under 7k at ss_cold mid-rail
xsp1 pre tst sp vdd sg13_lv_pmos w=4u l=0.3u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 balances Ron around vcm
xsn2 vcm tstb sn vss sg13_lv_nmos w=2u l=0.3u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; matches the pre switch so both Cs1 plates see the same Ron
xsp2 vcm tst sn vdd sg13_lv_pmos w=4u l=0.3u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; matches the pre switch

* test path
xsn3 testp tst sp vss sg13_lv_nmos w=2u l=0.3u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same as the recording switch, tau 10 ns into 1.5 pF
xsp3 testp tstb sp vdd sg13_lv_pmos w=4u l=0.3u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 2:1 balances Ron around vcm
xsn4 testn tst sn vss sg13_lv_nmos w=2u l=0.3u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same as testp switch
xsp4 testn tstb sn vdd sg13_lv_pmos w=4u l=0.3u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; same as testp switch

* wire loads
xcw1 sp vss cparasitic c=10f ; route to the Cs1 samplers
xcw2 sn vss cparasitic c=10f ; route to the Cs1 samplers
xcw3 rst vss cparasitic c=20f ; reset line across both integrators
xcw4 rstb vss cparasitic c=20f ; reset line across both integrators
.ends testmux
