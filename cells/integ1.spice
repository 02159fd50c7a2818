* First integrator, Cs1 = 1.5 pF and Ci1 = 3 pF per side
.subckt integ1 inp inn outp outn vcm vrefp vrefn bit bitb p1 p1b p1e p1eb p2 p2b rst rstb ib vdd vss

* input branches
xsp inp sump vcm vrefp vrefn bit bitb p1 p1b p1e p1eb p2 p2b vdd vss sampler side=31.55u wsw=6u
xsn inn sumn vcm vrefn vrefp bit bitb p1 p1b p1e p1eb p2 p2b vdd vss sampler side=31.55u wsw=6u

* The p-side summing node drives the inverting input, so outp follows inp.
xamp sumn sump outp outn ib vcm p1 p1b p2 p2b vdd vss ota cside=34.5u

* integrating capacitors, two Cs units each
xcip1 sump outp cap_cmim w=31.55u l=31.55u ; half of Ci1, same unit as Cs1
xcip2 sump outp cap_cmim w=31.55u l=31.55u ; half of Ci1, same unit as Cs1
xcin1 sumn outn cap_cmim w=31.55u l=31.55u ; half of Ci1, same unit as Cs1
xcin2 sumn outn cap_cmim w=31.55u l=31.55u ; half of Ci1, same unit as Cs1

* reset
xrpn sump rst outp vss sg13_lv_nmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; clears 3 pF within a clock
xrpp sump rstb outp vdd sg13_lv_pmos w=2u l=0.2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; clears 3 pF within a clock
xrnn sumn rst outn vss sg13_lv_nmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; clears 3 pF within a clock
xrnp sumn rstb outn vdd sg13_lv_pmos w=2u l=0.2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; clears 3 pF within a clock

* wire loads
xcw1 sump vss cparasitic c=20f
xcw2 sumn vss cparasitic c=20f
xcw3 outp vss cparasitic c=20f
xcw4 outn vss cparasitic c=20f
.ends integ1
