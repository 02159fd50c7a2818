* Preamp core: capacitive-feedback amplifier, input bias, level shift and bias
.subckt preamp_core inp inn out fbk vcm ib1 ib2 vdd vss

xbias vdd vss vcm vbin vpr vbp vbn vcasn vcasp ib1 ib2 bias
xota nnon ninv out vbp vcasn vcasp vdd vss preamp_ota

* input capacitors, 24 x 5 pF a side
* Cin is six times the usual 20 pF. The gate tunnelling current of the input pair (0.11 nA
* at tt, 0.3 nA at ff_hot) and the chain that carries it both put white current noise on
* the input node, and Cin divides it down.
xcinnon1 nnon inp cap_cmim w=57.74u l=57.74u ; 5 pF unit
xcinnon2 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon3 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon4 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon5 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon6 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon7 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon8 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon9 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon10 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon11 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon12 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon13 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon14 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon15 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon16 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon17 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon18 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon19 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon20 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon21 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon22 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon23 nnon inp cap_cmim w=57.74u l=57.74u
xcinnon24 nnon inp cap_cmim w=57.74u l=57.74u
xcininv1 ninv inn cap_cmim w=57.74u l=57.74u ; 5 pF unit
xcininv2 ninv inn cap_cmim w=57.74u l=57.74u
xcininv3 ninv inn cap_cmim w=57.74u l=57.74u
xcininv4 ninv inn cap_cmim w=57.74u l=57.74u
xcininv5 ninv inn cap_cmim w=57.74u l=57.74u
xcininv6 ninv inn cap_cmim w=57.74u l=57.74u
xcininv7 ninv inn cap_cmim w=57.74u l=57.74u
xcininv8 ninv inn cap_cmim w=57.74u l=57.74u
xcininv9 ninv inn cap_cmim w=57.74u l=57.74u
xcininv10 ninv inn cap_cmim w=57.74u l=57.74u
xcininv11 ninv inn cap_cmim w=57.74u l=57.74u
xcininv12 ninv inn cap_cmim w=57.74u l=57.74u
xcininv13 ninv inn cap_cmim w=57.74u l=57.74u
xcininv14 ninv inn cap_cmim w=57.74u l=57.74u
xcininv15 ninv inn cap_cmim w=57.74u l=57.74u
xcininv16 ninv inn cap_cmim w=57.74u l=57.74u
xcininv17 ninv inn cap_cmim w=57.74u l=57.74u
xcininv18 ninv inn cap_cmim w=57.74u l=57.74u
xcininv19 ninv inn cap_cmim w=57.74u l=57.74u
xcininv20 ninv inn cap_cmim w=57.74u l=57.74u
xcininv21 ninv inn cap_cmim w=57.74u l=57.74u
xcininv22 ninv inn cap_cmim w=57.74u l=57.74u
xcininv23 ninv inn cap_cmim w=57.74u l=57.74u
xcininv24 ninv inn cap_cmim w=57.74u l=57.74u

* feedback capacitors, 6 x 87 fF a side
xcfnon1 vcm nnon cap_cmim w=7.63u l=7.63u
xcfnon2 vcm nnon cap_cmim w=7.63u l=7.63u
xcfnon3 vcm nnon cap_cmim w=7.63u l=7.63u
xcfnon4 vcm nnon cap_cmim w=7.63u l=7.63u
xcfnon5 vcm nnon cap_cmim w=7.63u l=7.63u
xcfnon6 vcm nnon cap_cmim w=7.63u l=7.63u
xcfinv1 fbk ninv cap_cmim w=7.63u l=7.63u ; Cin/Cf 229 less the electrode divider gives 46 dB
xcfinv2 fbk ninv cap_cmim w=7.63u l=7.63u
xcfinv3 fbk ninv cap_cmim w=7.63u l=7.63u
xcfinv4 fbk ninv cap_cmim w=7.63u l=7.63u
xcfinv5 fbk ninv cap_cmim w=7.63u l=7.63u
xcfinv6 fbk ninv cap_cmim w=7.63u l=7.63u

* reservoir on out
* One MIM unit of 40.8 um square (2.5 pF, 1,665 um2): the core keeps 5,362 um2 under MIM.gR's
* 174,800, where 5 pF would keep 3,693. A thin-oxide NMOS with its gate on out leaks 12 to 250 nA at ff_hot over out's swing,
* exponentially in out, and read THD -60.7 dB there; 2.5 pF of MIM reads -76.0 dB, 5 pF -84.7
* (doc/failures/cres_pin_order.rst).
xcres out vss cap_cmim w=40.8u l=40.8u ; 2.5 pF

* level shifter, twin of the vbin follower
xmls1 vdd fbk ls vss sg13_lv_nmos w=20u l=1u ng=4 ad=3p as=4.5p pd=21.2u ps=31.8u ; same density as the vbin follower
xmls2 ls vbn vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.2p as=2.4p pd=8.6u ps=17.2u ; 2 units, 2 uA

* feedback divider, ls to vbin by 22
* It multiplies the pseudo-resistor chain by 22 for the high-pass corner, so that the chain
* can be low enough in value to carry the input gate current with a small drop. Any
* difference between the two chain drops reaches out multiplied by 22 as well.
xrtop1 ls dv1 vss rhigh w=0.5u l=110u b=0 ; 7 x 300k
xrtop2 dv1 dv2 vss rhigh w=0.5u l=110u b=0
xrtop3 dv2 dv3 vss rhigh w=0.5u l=110u b=0
xrtop4 dv3 dv4 vss rhigh w=0.5u l=110u b=0
xrtop5 dv4 dv5 vss rhigh w=0.5u l=110u b=0
xrtop6 dv5 dv6 vss rhigh w=0.5u l=110u b=0
xrtop7 dv6 x vss rhigh w=0.5u l=110u b=0
xrbot x vbin vss rhigh w=0.5u l=36.8u b=0 ; 100k

* pseudo-resistor chains, inverting input to x and non-inverting input to vbin
* Each element is a PMOS with its gate on vpr. Its saturation current is one twenty-fifth
* of the replica current (0.54 nA at tt, 0.13 nA at ss_cold, 0.78 nA at ff_hot), at least
* 2.6 times the input gate current that it carries. Twenty-four in series keep their
* shot noise low.
* The inverting chain's upper sixteen elements sit in an n-well on x. With the well on
* vbin they ran 3 mV further into body bias than the other chain at ff_hot, which moved
* out by 50 mV. The lower eight sit in the lag well wl (below).
xmpinv1 invc1 vpr ninv x sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; one twenty-fifth of the vpr replica
xmpinv2 invc2 vpr invc1 x sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv3 invc3 vpr invc2 x sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv4 invc4 vpr invc3 x sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv5 invc5 vpr invc4 x sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv6 invc6 vpr invc5 x sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv7 invc7 vpr invc6 x sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv8 invc8 vpr invc7 x sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv9 invc9 vpr invc8 x sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv10 invc10 vpr invc9 x sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv11 invc11 vpr invc10 x sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv12 invc12 vpr invc11 x sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv13 invc13 vpr invc12 x sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv14 invc14 vpr invc13 x sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv15 invc15 vpr invc14 x sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv16 invc16 vpr invc15 x sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv17 invc17 vpr invc16 wl sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; in the lag well, half of the chain drop
xmpinv18 invc18 vpr invc17 wl sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv19 invc19 vpr invc18 wl sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv20 invc20 vpr invc19 wl sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv21 invc21 vpr invc20 wl sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv22 invc22 vpr invc21 wl sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv23 invc23 vpr invc22 wl sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpinv24 x vpr invc23 wl sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon1 nonc1 vpr nnon vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; one twenty-fifth of the vpr replica
xmpnon2 nonc2 vpr nonc1 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon3 nonc3 vpr nonc2 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon4 nonc4 vpr nonc3 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon5 nonc5 vpr nonc4 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon6 nonc6 vpr nonc5 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon7 nonc7 vpr nonc6 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon8 nonc8 vpr nonc7 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon9 nonc9 vpr nonc8 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon10 nonc10 vpr nonc9 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon11 nonc11 vpr nonc10 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon12 nonc12 vpr nonc11 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon13 nonc13 vpr nonc12 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon14 nonc14 vpr nonc13 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon15 nonc15 vpr nonc14 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon16 nonc16 vpr nonc15 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon17 nonc17 vpr nonc16 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon18 nonc18 vpr nonc17 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon19 nonc19 vpr nonc18 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon20 nonc20 vpr nonc19 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon21 nonc21 vpr nonc20 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon22 nonc22 vpr nonc21 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon23 nonc23 vpr nonc22 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmpnon24 vbin vpr nonc23 vbin sg13_lv_pmos w=1u l=10u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* No wire loads: every run takes the netlist extracted from layout/preamp_core.tcl,
* which carries the wiring of the drawn core.

* well lag: DC loop gain above the gain at f_low
* An input-referred error reaches out multiplied by G_self / (2 pi Cf f_low), about 80 at
* tt, because at DC the feedback reaches ninv only through the chain (doc/failures/
* preamp_offset.rst). The lower eight inverting elements take their body from wl, which
* follows ls at DC and x above a pole near 4 Hz at tt. At DC a move of out therefore reaches
* the chain through its body as well, with the 22 times larger swing of ls, and the loop
* gain at DC rises several times. Above the pole wl rides on x as the whole well did
* before, so gain and noise keep their values and f_low falls by about a fifth. Only the lower eight are in
* the lag well: they take half the drop but sit closest to x, so their sources and
* drains forward bias the well least (about an eighth of the chain's junction current).
xwl1 ls vpr wr1 ls sg13_lv_pmos w=0.2u l=30u ad=0.06p as=0.06p pd=1u ps=1u ; 12 in series of 0.2u/30u: about 7.8 GOhm at tt on vpr, scaled by width from 6 x 0.3u/30u (2.6)
xwl2 wr1 vpr wr2 ls sg13_lv_pmos w=0.2u l=30u ad=0.06p as=0.06p pd=1u ps=1u ; narrower and longer than the earlier 6 x 0.3u/30u on 30 pF (R19)
xwl3 wr2 vpr wr3 ls sg13_lv_pmos w=0.2u l=30u ad=0.06p as=0.06p pd=1u ps=1u ; own n-well on ls, so the well sinks
xwl4 wr3 vpr wr4 ls sg13_lv_pmos w=0.2u l=30u ad=0.06p as=0.06p pd=1u ps=1u ; the junction current at power-up
xwl5 wr4 vpr wr5 ls sg13_lv_pmos w=0.2u l=30u ad=0.06p as=0.06p pd=1u ps=1u ; gate current of the twelve to vpr flows through the chain and sets wl under ls:
xwl6 wr5 vpr wr6 ls sg13_lv_pmos w=0.2u l=30u ad=0.06p as=0.06p pd=1u ps=1u ; 72 um2 of gate put out 6.7 mV off at tt, 162 um2 (18 x 0.3u) 11.4 mV
xwl7 wr6 vpr wr7 ls sg13_lv_pmos w=0.2u l=30u ad=0.06p as=0.06p pd=1u ps=1u
xwl8 wr7 vpr wr8 ls sg13_lv_pmos w=0.2u l=30u ad=0.06p as=0.06p pd=1u ps=1u
xwl9 wr8 vpr wr9 ls sg13_lv_pmos w=0.2u l=30u ad=0.06p as=0.06p pd=1u ps=1u
xwl10 wr9 vpr wr10 ls sg13_lv_pmos w=0.2u l=30u ad=0.06p as=0.06p pd=1u ps=1u
xwl11 wr10 vpr wr11 ls sg13_lv_pmos w=0.2u l=30u ad=0.06p as=0.06p pd=1u ps=1u
xwl12 wr11 vpr wl ls sg13_lv_pmos w=0.2u l=30u ad=0.06p as=0.06p pd=1u ps=1u
xcwl wl x cap_cmim w=57.74u l=57.74u ; 5 pF, one Cin unit: pole near 4 Hz at tt, so out settles at ss_cold (doc/failures/settling_extracted.rst)
* wl leaker: the lower eight elements' bodies pass about 4 pA into wl at ff_hot, which sat
* 14.6 mV over ls there and put out 15.4 mV low (6.6 mV high at tt, where the lag chain's own
* gate current holds wl under ls). A gate on vpr over wl draws tunnelling current out of wl,
* which grows less with temperature than the bodies' current: out 12.4, 12.5 and -6.5 mV
* from vcm at tt, ss_cold and ff_hot (doc/failures/offset_ff_hot.rst).
xleak wl vpr wl wl sg13_lv_pmos w=2u l=20u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 40 um2 of gate, 2 x 20 um for the offset balance across the corners
.ends preamp_core
