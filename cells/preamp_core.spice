* preamp core: capacitive-feedback amplifier with pseudo-resistor bias, level shifter and bias
.subckt preamp_core inp inn out fbk vcm ib1 ib2 vdd vss

xbias vdd vss vcm vbin vbp vbn vcasn vcasp ib1 ib2 bias
xota nnon ninv out vbp vcasn vcasp vdd vss preamp_ota

* input and feedback capacitors
xcin1 nnon inp cap_cmim w=57.74u l=57.74u ; 5 pF unit
xcin2 nnon inp cap_cmim w=57.74u l=57.74u
xcin3 nnon inp cap_cmim w=57.74u l=57.74u
xcin4 nnon inp cap_cmim w=57.74u l=57.74u
xcin5 ninv inn cap_cmim w=57.74u l=57.74u
xcin6 ninv inn cap_cmim w=57.74u l=57.74u
xcin7 ninv inn cap_cmim w=57.74u l=57.74u
xcin8 ninv inn cap_cmim w=57.74u l=57.74u
xcf1 vcm nnon cap_cmim w=8.165u l=8.165u ; 100 fF, gain 200
xcf2 fbk ninv cap_cmim w=8.165u l=8.165u ; 100 fF, gain 200

* reservoir on out
xcres1 out vss cap_cmim w=57.74u l=57.74u ; 5 pF
xcres2 out vss cap_cmim w=57.74u l=57.74u ; 5 pF

* level shifter, twin of the vbin follower
xmls1 vdd fbk ls vss sg13_lv_nmos w=20u l=1u ng=4 ad=3p as=4.5p pd=21.2u ps=31.8u ; twin of the vbin follower
xmls2 ls vbn vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.2p as=2.4p pd=8.6u ps=17.2u ; 2 units, 2 uA

* pseudo-resistor stacks
xmpn1 vbin pn1 pn1 pn1 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpn2 pn1 pn1 pn2 pn1 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpn3 pn2 pn3 pn3 pn3 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpn4 pn3 pn3 pn4 pn3 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpn5 pn4 pn5 pn5 pn5 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpn6 pn5 pn5 pn6 pn5 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpn7 pn6 pn7 pn7 pn7 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpn8 pn7 pn7 pn8 pn7 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpn9 pn8 pn9 pn9 pn9 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpn10 pn9 pn9 pn10 pn9 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpn11 pn10 pn11 pn11 pn11 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpn12 pn11 pn11 nnon pn11 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpi1 ls pi1 pi1 pi1 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpi2 pi1 pi1 pi2 pi1 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpi3 pi2 pi3 pi3 pi3 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpi4 pi3 pi3 pi4 pi3 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpi5 pi4 pi5 pi5 pi5 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpi6 pi5 pi5 pi6 pi5 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpi7 pi6 pi7 pi7 pi7 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpi8 pi7 pi7 pi8 pi7 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpi9 pi8 pi9 pi9 pi9 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpi10 pi9 pi9 pi10 pi9 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpi11 pi10 pi11 pi11 pi11 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot
xmpi12 pi11 pi11 ninv pi11 sg13_lv_pmos w=0.15u l=20u ad=0.045p as=0.045p pd=0.9u ps=0.9u ; 12 in series hold f_low under 20 Hz at ff_hot

* wire loads
xcw1 nnon vss cparasitic c=20f
xcw2 ninv vss cparasitic c=20f
xcw3 out vss cparasitic c=20f
.ends preamp_core
