* Second integrator, Cs2 = 0.25 pF and Ci2 = 0.5 pF per side
.subckt integ2 inp inn outp outn vcm vrefp vrefn bit bitb p1 p1b p1e p1eb p2 p2b rst rstb ib vdd vss

* input branches
xsp inp sump vcm vrefp vrefn bit bitb p1 p1b p1e p1eb p2 p2b vdd vss sampler side=12.86u wsw=1.5u
xsn inn sumn vcm vrefn vrefp bit bitb p1 p1b p1e p1eb p2 p2b vdd vss sampler side=12.86u wsw=1.5u

* The p-side summing node drives the inverting input, so outp follows inp.
xamp sumn sump outp outn ib vcm p1 p1b p2 p2b vdd vss ota cside=25.8u

* integrating capacitors, two Cs units each
xcip1 sump outp cap_cmim w=12.86u l=12.86u ; half of Ci2, same unit as Cs2
xcip2 sump outp cap_cmim w=12.86u l=12.86u ; half of Ci2, same unit as Cs2
xcin1 sumn outn cap_cmim w=12.86u l=12.86u ; half of Ci2, same unit as Cs2
xcin2 sumn outn cap_cmim w=12.86u l=12.86u ; half of Ci2, same unit as Cs2

* reset
xrpn sump rst outp vss sg13_lv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; clears 0.5 pF within a clock
xrpp sump rstb outp vdd sg13_lv_pmos w=1u l=0.2u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; clears 0.5 pF within a clock
xrnn sumn rst outn vss sg13_lv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; clears 0.5 pF within a clock
xrnp sumn rstb outn vdd sg13_lv_pmos w=1u l=0.2u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; clears 0.5 pF within a clock

* wire loads
xcw1 sump vss cparasitic c=20f
xcw2 sumn vss cparasitic c=20f
xcw3 outp vss cparasitic c=20f
xcw4 outn vss cparasitic c=20f
.ends integ2
