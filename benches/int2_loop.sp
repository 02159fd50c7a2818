int2_loop: second integrator, DM and CM loop margins in the integrating phase

.include $ROOT/cells/integ2.spice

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

* case 060
vinp060 inp060s 0 0.6
rinp060 inp060s inp060 1k
vinn060 inn060s 0 0.6
rinn060 inn060s inn060 1k
vbit060 bit060s 0 dc {vdd} pulse(0 {vdd} 5n 2n 2n {tper-4n} {2*tper})
rbit060 bit060s bit060 200
vbitb060 bitb060s 0 dc 0 pulse({vdd} 0 5n 2n 2n {tper-4n} {2*tper})
rbitb060 bitb060s bitb060 200
iib060 vdd ib060 3u
x060 inp060 inn060 outp060 outn060 vcm vrefp vrefn bit060 bitb060 p1 p1b p1e p1eb p2 p2b rst rstb ib060 vdd vss integ2
xcmp060 outp060 vss cap_cmim w=4u l=4u
xcmn060 outn060 vss cap_cmim w=4u l=4u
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

.control
save v(vcm) v(outp060) v(outn060) v(x060.xamp.cmfb) v(x060.sump) v(x060.sumn) v(x060.xamp.drivep) v(x060.xamp.driven)
tran 1n 10.7372u

* node values at the end of the last p2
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

* Trim the holding sources so that the held nodes sit at the transient values.
* Gate tunnelling from the closed switches puts tens of pA into cmfb, so the
* holders are 100 Mohm and each source carries the drop that this leakage makes.
repeat 5
  alter vhc060 dc = $sc060
  alter vhp060 dc = $sp060
  alter vhn060 dc = $sn060
  op
  let next = $sc060 + $hc060 - v(x060.xamp.cmfb)
  set sc060 = $&next
  let next = $sp060 + $hp060 - v(x060.sump)
  set sp060 = $&next
  let next = $sn060 + $hn060 - v(x060.sumn)
  set sn060 = $&next
end

* Trim the common-mode holders until the held output common mode equals the
* transient's at the end of p2. The output common mode moves by hundreds of mV for
* 10 mV at cmfb and a railed output is hard for Newton to find, so the holders move
* by secant steps of at most 2 mV: every .op then stays near the transient's levels
* that scripts/loop_start.tcl gives it as nodesets. Vectors live in one plot and each
* op starts another, so the iterates are strings, kept as offsets from the trimmed
* level so that their six digits resolve a microvolt. An .op at reltol 1e-4 is
* good to some 10 uV of output common mode, so a holder stops within 20 uV.
set xa060 = 0
op
let error = (v(outp060) + v(outn060))/2 - $tcm060
set ea060 = $&error
set xb060 = 1e-3
alter vhc060 dc = $sc060 + $xb060
op
let error = (v(outp060) + v(outn060))/2 - $tcm060
set eb060 = $&error
repeat 12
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
  op
  let error = (v(outp060) + v(outn060))/2 - $tcm060
  set eb060 = $&error
end
let trimmed = 1
if abs($eb060) > 1e-4
  let trimmed = 0
end
set trimmed = $&trimmed

* output common mode of the held state
let cmworst = 0
let cmerr060 = 1000*((v(outp060)+v(outn060))/2 - v(vcm))
if abs(cmerr060) > abs(cmworst)
  let cmworst = cmerr060
end
if $trimmed > 0
  echo "cm_err_sum060_mv = $&cmerr060"
  echo "cm_err_mv = $&cmworst"
else
  echo "no figures: the common-mode holders did not reach the transient's output common mode"
end
set cmworst = $&cmworst

* output resistors, from a 1 uA dc current
alter ivp060 dc = 1u
alter ivn060 dc = 1u
op
let rp060 = (v(x060.xamp.drivep) - v(outp060))/1u
let rn060 = (v(x060.xamp.driven) - v(outn060))/1u
set rp060 = $&rp060
set rn060 = $&rn060
alter ivp060 dc = 0
alter ivn060 dc = 0

* Tian's probe. A current Vi/R across each output resistor equals a series source Vi,
* so the voltage run drives those and the current run injects into outp and outn.
* dm voltage run
alter ivp060 acmag = 1/$rp060
alter ivn060 acmag = 1/$rn060
alter ivn060 acphase = 180
alter iip060 acmag = 0
alter iin060 acmag = 0
ac dec 40 10k 1g
set dmv = $curplot
* dm current run
alter ivp060 acmag = 0
alter ivn060 acmag = 0
alter iip060 acmag = 1
alter iin060 acmag = 1
alter iin060 acphase = 180
ac dec 40 10k 1g
set dmi = $curplot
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
* cm voltage run
alter ivp060 acmag = 1/$rp060
alter ivn060 acmag = 1/$rn060
alter ivn060 acphase = 0
alter iip060 acmag = 0
alter iin060 acmag = 0
ac dec 40 10k 1g
set cmv = $curplot
* cm current run
alter ivp060 acmag = 0
alter ivn060 acmag = 0
alter iip060 acmag = 1
alter iin060 acmag = 1
alter iin060 acphase = 0
ac dec 40 10k 1g
set cmi = $curplot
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

* report, nothing when a crossover or the held state is missing
let ok = 1
if $fcdm060 < 0 | $fccm060 < 0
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
  echo "pm_deg = $&pmworst"
  echo "cm_pm_deg = $&cmpmworst"
end
.endc

.end
