int1_loop: first integrator, DM and CM loop margins in the integrating phase

.include $ROOT/cells/integ1.spice

.param tper=976.5625n thalf=488.28125n

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcms 0 {vcm}
rcm vcms vcm 100
vrp vrefps 0 {vcm+vref/2}
rrp vrefps vrefp 100
vrn vrefns 0 {vcm-vref/2}
rrn vrefns vrefn 100
vrst rsts 0 0
rrst rsts rst 200
vrstb rstbs 0 {vdd}
rrstb rstbs rstb 200

* Clock phases with 2 ns edges behind 200 ohm. The dc values are the frozen p2 state
* that .op and .ac use after the transient.
vp1 p1s 0 dc 0 pulse({vdd} 0 {thalf-12n} 2n 2n {thalf+10n} {tper})
vp1b p1bs 0 dc {vdd} pulse(0 {vdd} {thalf-12n} 2n 2n {thalf+10n} {tper})
vp1e p1es 0 dc 0 pulse({vdd} 0 {thalf-17n} 2n 2n {thalf+15n} {tper})
vp1eb p1ebs 0 dc {vdd} pulse(0 {vdd} {thalf-17n} 2n 2n {thalf+15n} {tper})
vp2 p2s 0 dc {vdd} pulse(0 {vdd} {thalf+2n} 2n 2n {thalf-16n} {tper})
vp2b p2bs 0 dc 0 pulse({vdd} 0 {thalf+2n} 2n 2n {thalf-16n} {tper})
rp1 p1s p1 200
rp1b p1bs p1b 200
rp1e p1es p1e 200
rp1eb p1ebs p1eb 200
rp2 p2s p2 200
rp2b p2bs p2b 200

* case 050
vinp050 inp050s 0 0.8
rinp050 inp050s inp050 1k
vinn050 inn050s 0 0.6
rinn050 inn050s inn050 1k
vbit050 bit050s 0 dc {vdd} pulse(0 {vdd} 5n 2n 2n {3*tper-4n} {4*tper})
rbit050 bit050s bit050 200
vbitb050 bitb050s 0 dc 0 pulse({vdd} 0 5n 2n 2n {3*tper-4n} {4*tper})
rbitb050 bitb050s bitb050 200
iib050 vdd ib050 5u
x050 inp050 inn050 outp050 outn050 vcm vrefp vrefn bit050 bitb050 p1 p1b p1e p1eb p2 p2b rst rstb ib050 vdd vss integ1
xlp050 outp050 lsp050 vcm vrefp vrefn bit050 bitb050 p1 p1b p1e p1eb p2 p2b vdd vss sampler side=12.86u wsw=1.5u
xln050 outn050 lsn050 vcm vrefn vrefp bit050 bitb050 p1 p1b p1e p1eb p2 p2b vdd vss sampler side=12.86u wsw=1.5u
vlp050 lsp050 0 {vcm}
vln050 lsn050 0 {vcm}
vhc050 hc050 0 0.27
vhp050 hp050 0 0.5
vhn050 hn050 0 0.5
rhc050 hc050 x050.xamp.cmfb 100meg
rhp050 hp050 x050.sump 100meg
rhn050 hn050 x050.sumn 100meg
ivp050 outp050 x050.xamp.drivep dc 0 ac 0
ivn050 outn050 x050.xamp.driven dc 0 ac 0
iip050 0 outp050 dc 0 ac 0
iin050 0 outn050 dc 0 ac 0

* case 060
vinp060 inp060s 0 0.6
rinp060 inp060s inp060 1k
vinn060 inn060s 0 0.6
rinn060 inn060s inn060 1k
vbit060 bit060s 0 dc {vdd} pulse(0 {vdd} 5n 2n 2n {tper-4n} {2*tper})
rbit060 bit060s bit060 200
vbitb060 bitb060s 0 dc 0 pulse({vdd} 0 5n 2n 2n {tper-4n} {2*tper})
rbitb060 bitb060s bitb060 200
iib060 vdd ib060 5u
x060 inp060 inn060 outp060 outn060 vcm vrefp vrefn bit060 bitb060 p1 p1b p1e p1eb p2 p2b rst rstb ib060 vdd vss integ1
xlp060 outp060 lsp060 vcm vrefp vrefn bit060 bitb060 p1 p1b p1e p1eb p2 p2b vdd vss sampler side=12.86u wsw=1.5u
xln060 outn060 lsn060 vcm vrefn vrefp bit060 bitb060 p1 p1b p1e p1eb p2 p2b vdd vss sampler side=12.86u wsw=1.5u
vlp060 lsp060 0 {vcm}
vln060 lsn060 0 {vcm}
vhc060 hc060 0 0.27
vhp060 hp060 0 0.6
vhn060 hn060 0 0.6
rhc060 hc060 x060.xamp.cmfb 100meg
rhp060 hp060 x060.sump 100meg
rhn060 hn060 x060.sumn 100meg
ivp060 outp060 x060.xamp.drivep dc 0 ac 0
ivn060 outn060 x060.xamp.driven dc 0 ac 0
iip060 0 outp060 dc 0 ac 0
iin060 0 outn060 dc 0 ac 0

* case 070
vinp070 inp070s 0 0.4
rinp070 inp070s inp070 1k
vinn070 inn070s 0 0.6
rinn070 inn070s inn070 1k
vbit070 bit070s 0 dc 0 pulse({vdd} 0 5n 2n 2n {3*tper-4n} {4*tper})
rbit070 bit070s bit070 200
vbitb070 bitb070s 0 dc {vdd} pulse(0 {vdd} 5n 2n 2n {3*tper-4n} {4*tper})
rbitb070 bitb070s bitb070 200
iib070 vdd ib070 5u
x070 inp070 inn070 outp070 outn070 vcm vrefp vrefn bit070 bitb070 p1 p1b p1e p1eb p2 p2b rst rstb ib070 vdd vss integ1
xlp070 outp070 lsp070 vcm vrefp vrefn bit070 bitb070 p1 p1b p1e p1eb p2 p2b vdd vss sampler side=12.86u wsw=1.5u
xln070 outn070 lsn070 vcm vrefn vrefp bit070 bitb070 p1 p1b p1e p1eb p2 p2b vdd vss sampler side=12.86u wsw=1.5u
vlp070 lsp070 0 {vcm}
vln070 lsn070 0 {vcm}
vhc070 hc070 0 0.27
vhp070 hp070 0 0.7
vhn070 hn070 0 0.7
rhc070 hc070 x070.xamp.cmfb 100meg
rhp070 hp070 x070.sump 100meg
rhn070 hn070 x070.sumn 100meg
ivp070 outp070 x070.xamp.drivep dc 0 ac 0
ivn070 outn070 x070.xamp.driven dc 0 ac 0
iip070 0 outp070 dc 0 ac 0
iin070 0 outn070 dc 0 ac 0

.control
save v(vcm) v(outp050) v(outn050) v(x050.xamp.cmfb) v(x050.sump) v(x050.sumn) v(x050.xamp.drivep) v(x050.xamp.driven) v(outp060) v(outn060) v(x060.xamp.cmfb) v(x060.sump) v(x060.sumn) v(x060.xamp.drivep) v(x060.xamp.driven) v(outp070) v(outn070) v(x070.xamp.cmfb) v(x070.sump) v(x070.sumn) v(x070.xamp.drivep) v(x070.xamp.driven)
tran 1n 10.7372u

* node values at the end of the last p2
meas tran hc050 find v(x050.xamp.cmfb) at=1.072819e-05
meas tran hp050 find v(x050.sump) at=1.072819e-05
meas tran hn050 find v(x050.sumn) at=1.072819e-05
meas tran oc050 find v(outp050) at=1.072819e-05
let ocm050 = (v(outp050) + v(outn050))/2
meas tran tcm050 find ocm050 at=1.072819e-05
set tcm050 = $&tcm050
set hc050 = $&hc050
set hp050 = $&hp050
set hn050 = $&hn050
set sc050 = $&hc050
set sp050 = $&hp050
set sn050 = $&hn050
meas tran hc060 find v(x060.xamp.cmfb) at=1.072819e-05
meas tran hp060 find v(x060.sump) at=1.072819e-05
meas tran hn060 find v(x060.sumn) at=1.072819e-05
meas tran oc060 find v(outp060) at=1.072819e-05
let ocm060 = (v(outp060) + v(outn060))/2
meas tran tcm060 find ocm060 at=1.072819e-05
set tcm060 = $&tcm060
set hc060 = $&hc060
set hp060 = $&hp060
set hn060 = $&hn060
set sc060 = $&hc060
set sp060 = $&hp060
set sn060 = $&hn060
meas tran hc070 find v(x070.xamp.cmfb) at=1.072819e-05
meas tran hp070 find v(x070.sump) at=1.072819e-05
meas tran hn070 find v(x070.sumn) at=1.072819e-05
meas tran oc070 find v(outp070) at=1.072819e-05
let ocm070 = (v(outp070) + v(outn070))/2
meas tran tcm070 find ocm070 at=1.072819e-05
set tcm070 = $&tcm070
set hc070 = $&hc070
set hp070 = $&hp070
set hn070 = $&hn070
set sc070 = $&hc070
set sp070 = $&hp070
set sn070 = $&hn070

* Trim the holding sources so that the held nodes sit at the transient values.
* Gate tunnelling from the closed switches puts tens of pA into cmfb, so the
* holders are 100 Mohm and each source carries the drop that this leakage makes.
repeat 5
  alter vhc050 dc = $sc050
  alter vhp050 dc = $sp050
  alter vhn050 dc = $sn050
  alter vhc060 dc = $sc060
  alter vhp060 dc = $sp060
  alter vhn060 dc = $sn060
  alter vhc070 dc = $sc070
  alter vhp070 dc = $sp070
  alter vhn070 dc = $sn070
  op
  let next = $sc050 + $hc050 - v(x050.xamp.cmfb)
  set sc050 = $&next
  let next = $sp050 + $hp050 - v(x050.sump)
  set sp050 = $&next
  let next = $sn050 + $hn050 - v(x050.sumn)
  set sn050 = $&next
  let next = $sc060 + $hc060 - v(x060.xamp.cmfb)
  set sc060 = $&next
  let next = $sp060 + $hp060 - v(x060.sump)
  set sp060 = $&next
  let next = $sn060 + $hn060 - v(x060.sumn)
  set sn060 = $&next
  let next = $sc070 + $hc070 - v(x070.xamp.cmfb)
  set sc070 = $&next
  let next = $sp070 + $hp070 - v(x070.sump)
  set sp070 = $&next
  let next = $sn070 + $hn070 - v(x070.sumn)
  set sn070 = $&next
end

* Trim the common-mode holders until the held output common mode equals the
* transient's at the end of p2. The output common mode moves by hundreds of mV for
* 10 mV at cmfb and a railed output is hard for Newton to find, so the holders move
* by secant steps of at most 2 mV: every .op then stays near the transient's levels
* that scripts/loop_start.tcl gives it as nodesets. Vectors live in one plot and each
* op starts another, so the iterates are strings, kept as offsets from the trimmed
* level so that their six digits resolve a microvolt. An .op at reltol 1e-4 is
* good to some 10 uV of output common mode, so a holder stops within 20 uV.
set xa050 = 0
set xa060 = 0
set xa070 = 0
op
let error = (v(outp050) + v(outn050))/2 - $tcm050
set ea050 = $&error
set xb050 = 1e-3
alter vhc050 dc = $sc050 + $xb050
let error = (v(outp060) + v(outn060))/2 - $tcm060
set ea060 = $&error
set xb060 = 1e-3
alter vhc060 dc = $sc060 + $xb060
let error = (v(outp070) + v(outn070))/2 - $tcm070
set ea070 = $&error
set xb070 = 1e-3
alter vhc070 dc = $sc070 + $xb070
op
let error = (v(outp050) + v(outn050))/2 - $tcm050
set eb050 = $&error
let error = (v(outp060) + v(outn060))/2 - $tcm060
set eb060 = $&error
let error = (v(outp070) + v(outn070))/2 - $tcm070
set eb070 = $&error
repeat 12
  let step = 0
  let change = ($eb050) - ($ea050)
  if abs($eb050) > 2e-5 & abs(change) > 1e-12
    let step = -($eb050)*(($xb050) - ($xa050))/change
  end
  if step > 2e-3
    let step = 2e-3
  end
  if step < -2e-3
    let step = -2e-3
  end
  set xa050 = $xb050
  set ea050 = $eb050
  let next = ($xb050) + step
  set xb050 = $&next
  alter vhc050 dc = $sc050 + $xb050
  let step = 0
  let change = ($eb060) - ($ea060)
  if abs($eb060) > 2e-5 & abs(change) > 1e-12
    let step = -($eb060)*(($xb060) - ($xa060))/change
  end
  if step > 2e-3
    let step = 2e-3
  end
  if step < -2e-3
    let step = -2e-3
  end
  set xa060 = $xb060
  set ea060 = $eb060
  let next = ($xb060) + step
  set xb060 = $&next
  alter vhc060 dc = $sc060 + $xb060
  let step = 0
  let change = ($eb070) - ($ea070)
  if abs($eb070) > 2e-5 & abs(change) > 1e-12
    let step = -($eb070)*(($xb070) - ($xa070))/change
  end
  if step > 2e-3
    let step = 2e-3
  end
  if step < -2e-3
    let step = -2e-3
  end
  set xa070 = $xb070
  set ea070 = $eb070
  let next = ($xb070) + step
  set xb070 = $&next
  alter vhc070 dc = $sc070 + $xb070
  op
  let error = (v(outp050) + v(outn050))/2 - $tcm050
  set eb050 = $&error
  let error = (v(outp060) + v(outn060))/2 - $tcm060
  set eb060 = $&error
  let error = (v(outp070) + v(outn070))/2 - $tcm070
  set eb070 = $&error
end
let trimmed = 1
if abs($eb050) > 1e-4
  let trimmed = 0
end
if abs($eb060) > 1e-4
  let trimmed = 0
end
if abs($eb070) > 1e-4
  let trimmed = 0
end
set trimmed = $&trimmed

* output common mode of the held state
let cmworst = 0
let cmerr050 = 1000*((v(outp050)+v(outn050))/2 - v(vcm))
if abs(cmerr050) > abs(cmworst)
  let cmworst = cmerr050
end
let cmerr060 = 1000*((v(outp060)+v(outn060))/2 - v(vcm))
if abs(cmerr060) > abs(cmworst)
  let cmworst = cmerr060
end
let cmerr070 = 1000*((v(outp070)+v(outn070))/2 - v(vcm))
if abs(cmerr070) > abs(cmworst)
  let cmworst = cmerr070
end
if $trimmed > 0
  echo "cm_err_sum050_mv = $&cmerr050"
  echo "cm_err_sum060_mv = $&cmerr060"
  echo "cm_err_sum070_mv = $&cmerr070"
  echo "cm_err_mv = $&cmworst"
else
  echo "no figures: the common-mode holders did not reach the transient's output common mode"
end
set cmworst = $&cmworst

* output resistors, from a 1 uA dc current
alter ivp050 dc = 1u
alter ivn050 dc = 1u
alter ivp060 dc = 1u
alter ivn060 dc = 1u
alter ivp070 dc = 1u
alter ivn070 dc = 1u
op
let rp050 = (v(x050.xamp.drivep) - v(outp050))/1u
let rn050 = (v(x050.xamp.driven) - v(outn050))/1u
set rp050 = $&rp050
set rn050 = $&rn050
alter ivp050 dc = 0
alter ivn050 dc = 0
let rp060 = (v(x060.xamp.drivep) - v(outp060))/1u
let rn060 = (v(x060.xamp.driven) - v(outn060))/1u
set rp060 = $&rp060
set rn060 = $&rn060
alter ivp060 dc = 0
alter ivn060 dc = 0
let rp070 = (v(x070.xamp.drivep) - v(outp070))/1u
let rn070 = (v(x070.xamp.driven) - v(outn070))/1u
set rp070 = $&rp070
set rn070 = $&rn070
alter ivp070 dc = 0
alter ivn070 dc = 0

* Tian's probe. A current Vi/R across each output resistor equals a series source Vi,
* so the voltage run drives those and the current run injects into outp and outn.
* dm voltage run
alter ivp050 acmag = 1/$rp050
alter ivn050 acmag = 1/$rn050
alter ivn050 acphase = 180
alter iip050 acmag = 0
alter iin050 acmag = 0
alter ivp060 acmag = 1/$rp060
alter ivn060 acmag = 1/$rn060
alter ivn060 acphase = 180
alter iip060 acmag = 0
alter iin060 acmag = 0
alter ivp070 acmag = 1/$rp070
alter ivn070 acmag = 1/$rn070
alter ivn070 acphase = 180
alter iip070 acmag = 0
alter iin070 acmag = 0
ac dec 40 10k 1g
set dmv = $curplot
* dm current run
alter ivp050 acmag = 0
alter ivn050 acmag = 0
alter iip050 acmag = 1
alter iin050 acmag = 1
alter iin050 acphase = 180
alter ivp060 acmag = 0
alter ivn060 acmag = 0
alter iip060 acmag = 1
alter iin060 acmag = 1
alter iin060 acphase = 180
alter ivp070 acmag = 0
alter ivn070 acmag = 0
alter iip070 acmag = 1
alter iin070 acmag = 1
alter iin070 acphase = 180
ac dec 40 10k 1g
set dmi = $curplot
let av = ({$dmv}.v(outp050) - {$dmv}.v(outn050))/2 + 1
let ai = (({$dmv}.v(outp050) + 1 - {$dmv}.v(x050.xamp.drivep))/$rp050 - ({$dmv}.v(outn050) - 1 - {$dmv}.v(x050.xamp.driven))/$rn050)/2
let bv = ({$dmi}.v(outp050) - {$dmi}.v(outn050))/2
let bi = (({$dmi}.v(outp050) - {$dmi}.v(x050.xamp.drivep))/$rp050 - ({$dmi}.v(outn050) - {$dmi}.v(x050.xamp.driven))/$rn050)/2
let loopdm050 = 1/(2*(ai*bv - av*bi) + av + bi) - 1
let magdm050 = vdb(loopdm050)
let phdm050 = 180/pi*cph(loopdm050)
let fcdm050 = -1
meas ac fcdm050 when magdm050=0 fall=1
let pmdm050 = -1000
if fcdm050 > 0
  meas ac pmdm050 find phdm050 at=$&fcdm050
  let pmdm050 = 180 + pmdm050
end
set pmdm050 = $&pmdm050
set fcdm050 = $&fcdm050
let av = ({$dmv}.v(outp060) - {$dmv}.v(outn060))/2 + 1
let ai = (({$dmv}.v(outp060) + 1 - {$dmv}.v(x060.xamp.drivep))/$rp060 - ({$dmv}.v(outn060) - 1 - {$dmv}.v(x060.xamp.driven))/$rn060)/2
let bv = ({$dmi}.v(outp060) - {$dmi}.v(outn060))/2
let bi = (({$dmi}.v(outp060) - {$dmi}.v(x060.xamp.drivep))/$rp060 - ({$dmi}.v(outn060) - {$dmi}.v(x060.xamp.driven))/$rn060)/2
let loopdm060 = 1/(2*(ai*bv - av*bi) + av + bi) - 1
let magdm060 = vdb(loopdm060)
let phdm060 = 180/pi*cph(loopdm060)
let fcdm060 = -1
meas ac fcdm060 when magdm060=0 fall=1
let pmdm060 = -1000
if fcdm060 > 0
  meas ac pmdm060 find phdm060 at=$&fcdm060
  let pmdm060 = 180 + pmdm060
end
set pmdm060 = $&pmdm060
set fcdm060 = $&fcdm060
let av = ({$dmv}.v(outp070) - {$dmv}.v(outn070))/2 + 1
let ai = (({$dmv}.v(outp070) + 1 - {$dmv}.v(x070.xamp.drivep))/$rp070 - ({$dmv}.v(outn070) - 1 - {$dmv}.v(x070.xamp.driven))/$rn070)/2
let bv = ({$dmi}.v(outp070) - {$dmi}.v(outn070))/2
let bi = (({$dmi}.v(outp070) - {$dmi}.v(x070.xamp.drivep))/$rp070 - ({$dmi}.v(outn070) - {$dmi}.v(x070.xamp.driven))/$rn070)/2
let loopdm070 = 1/(2*(ai*bv - av*bi) + av + bi) - 1
let magdm070 = vdb(loopdm070)
let phdm070 = 180/pi*cph(loopdm070)
let fcdm070 = -1
meas ac fcdm070 when magdm070=0 fall=1
let pmdm070 = -1000
if fcdm070 > 0
  meas ac pmdm070 find phdm070 at=$&fcdm070
  let pmdm070 = 180 + pmdm070
end
set pmdm070 = $&pmdm070
set fcdm070 = $&fcdm070
* cm voltage run
alter ivp050 acmag = 1/$rp050
alter ivn050 acmag = 1/$rn050
alter ivn050 acphase = 0
alter iip050 acmag = 0
alter iin050 acmag = 0
alter ivp060 acmag = 1/$rp060
alter ivn060 acmag = 1/$rn060
alter ivn060 acphase = 0
alter iip060 acmag = 0
alter iin060 acmag = 0
alter ivp070 acmag = 1/$rp070
alter ivn070 acmag = 1/$rn070
alter ivn070 acphase = 0
alter iip070 acmag = 0
alter iin070 acmag = 0
ac dec 40 10k 1g
set cmv = $curplot
* cm current run
alter ivp050 acmag = 0
alter ivn050 acmag = 0
alter iip050 acmag = 1
alter iin050 acmag = 1
alter iin050 acphase = 0
alter ivp060 acmag = 0
alter ivn060 acmag = 0
alter iip060 acmag = 1
alter iin060 acmag = 1
alter iin060 acphase = 0
alter ivp070 acmag = 0
alter ivn070 acmag = 0
alter iip070 acmag = 1
alter iin070 acmag = 1
alter iin070 acphase = 0
ac dec 40 10k 1g
set cmi = $curplot
let av = ({$cmv}.v(outp050) + {$cmv}.v(outn050))/2 + 1
let ai = (({$cmv}.v(outp050) + 1 - {$cmv}.v(x050.xamp.drivep))/$rp050 + ({$cmv}.v(outn050) + 1 - {$cmv}.v(x050.xamp.driven))/$rn050)/2
let bv = ({$cmi}.v(outp050) + {$cmi}.v(outn050))/2
let bi = (({$cmi}.v(outp050) - {$cmi}.v(x050.xamp.drivep))/$rp050 + ({$cmi}.v(outn050) - {$cmi}.v(x050.xamp.driven))/$rn050)/2
let loopcm050 = 1/(2*(ai*bv - av*bi) + av + bi) - 1
let magcm050 = vdb(loopcm050)
let phcm050 = 180/pi*cph(loopcm050)
let fccm050 = -1
meas ac fccm050 when magcm050=0 fall=1
let pmcm050 = -1000
if fccm050 > 0
  meas ac pmcm050 find phcm050 at=$&fccm050
  let pmcm050 = 180 + pmcm050
end
set pmcm050 = $&pmcm050
set fccm050 = $&fccm050
let av = ({$cmv}.v(outp060) + {$cmv}.v(outn060))/2 + 1
let ai = (({$cmv}.v(outp060) + 1 - {$cmv}.v(x060.xamp.drivep))/$rp060 + ({$cmv}.v(outn060) + 1 - {$cmv}.v(x060.xamp.driven))/$rn060)/2
let bv = ({$cmi}.v(outp060) + {$cmi}.v(outn060))/2
let bi = (({$cmi}.v(outp060) - {$cmi}.v(x060.xamp.drivep))/$rp060 + ({$cmi}.v(outn060) - {$cmi}.v(x060.xamp.driven))/$rn060)/2
let loopcm060 = 1/(2*(ai*bv - av*bi) + av + bi) - 1
let magcm060 = vdb(loopcm060)
let phcm060 = 180/pi*cph(loopcm060)
let fccm060 = -1
meas ac fccm060 when magcm060=0 fall=1
let pmcm060 = -1000
if fccm060 > 0
  meas ac pmcm060 find phcm060 at=$&fccm060
  let pmcm060 = 180 + pmcm060
end
set pmcm060 = $&pmcm060
set fccm060 = $&fccm060
let av = ({$cmv}.v(outp070) + {$cmv}.v(outn070))/2 + 1
let ai = (({$cmv}.v(outp070) + 1 - {$cmv}.v(x070.xamp.drivep))/$rp070 + ({$cmv}.v(outn070) + 1 - {$cmv}.v(x070.xamp.driven))/$rn070)/2
let bv = ({$cmi}.v(outp070) + {$cmi}.v(outn070))/2
let bi = (({$cmi}.v(outp070) - {$cmi}.v(x070.xamp.drivep))/$rp070 + ({$cmi}.v(outn070) - {$cmi}.v(x070.xamp.driven))/$rn070)/2
let loopcm070 = 1/(2*(ai*bv - av*bi) + av + bi) - 1
let magcm070 = vdb(loopcm070)
let phcm070 = 180/pi*cph(loopcm070)
let fccm070 = -1
meas ac fccm070 when magcm070=0 fall=1
let pmcm070 = -1000
if fccm070 > 0
  meas ac pmcm070 find phcm070 at=$&fccm070
  let pmcm070 = 180 + pmcm070
end
set pmcm070 = $&pmcm070
set fccm070 = $&fccm070

* report, nothing when a crossover or the held state is missing
let ok = 1
if $fcdm050 < 0 | $fccm050 < 0
  let ok = 0
end
if $fcdm060 < 0 | $fccm060 < 0
  let ok = 0
end
if $fcdm070 < 0 | $fccm070 < 0
  let ok = 0
end
if abs($cmworst) > 20
  let ok = 0
end
if $trimmed < 1
  let ok = 0
end
if ok > 0
  let pmworst = 1000
  let cmpmworst = 1000
  let fcm = $fcdm050/1e6
  echo "pm_sum050_deg = $pmdm050"
  echo "fc_sum050_mhz = $&fcm"
  echo "cm_pm_sum050_deg = $pmcm050"
  if $pmdm050 < pmworst
    let pmworst = $pmdm050
  end
  if $pmcm050 < cmpmworst
    let cmpmworst = $pmcm050
  end
  let fcm = $fcdm060/1e6
  echo "pm_sum060_deg = $pmdm060"
  echo "fc_sum060_mhz = $&fcm"
  echo "cm_pm_sum060_deg = $pmcm060"
  if $pmdm060 < pmworst
    let pmworst = $pmdm060
  end
  if $pmcm060 < cmpmworst
    let cmpmworst = $pmcm060
  end
  let fcm = $fcdm070/1e6
  echo "pm_sum070_deg = $pmdm070"
  echo "fc_sum070_mhz = $&fcm"
  echo "cm_pm_sum070_deg = $pmcm070"
  if $pmdm070 < pmworst
    let pmworst = $pmdm070
  end
  if $pmcm070 < cmpmworst
    let cmpmworst = $pmcm070
  end
  echo "pm_deg = $&pmworst"
  echo "cm_pm_deg = $&cmpmworst"
end
.endc

.end
