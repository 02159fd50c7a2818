OTA of the first integrator in its held integrating phase: DC gain, unity-gain frequency, input noise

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

* summing nodes at 0.6 V; the holders are noiseless so that .noise sees the OTA alone
vinp inps 0 0.6
rinp inps inp 1k
vinn inns 0 0.6
rinn inns inn 1k
vbit bits 0 dc {vdd} pulse(0 {vdd} 5n 2n 2n {tper-4n} {2*tper})
rbit bits bit 200
vbitb bitbs 0 dc 0 pulse({vdd} 0 5n 2n 2n {tper-4n} {2*tper})
rbitb bitbs bitb 200
iib vdd ib 5u
xint inp inn outp outn vcm vrefp vrefn bit bitb p1 p1b p1e p1eb p2 p2b rst rstb ib vdd vss integ1
xlp outp lsp vcm vrefp vrefn bit bitb p1 p1b p1e p1eb p2 p2b vdd vss sampler side=12.86u wsw=1.5u
xln outn lsn vcm vrefn vrefp bit bitb p1 p1b p1e p1eb p2 p2b vdd vss sampler side=12.86u wsw=1.5u
vlp lsp 0 {vcm}
vln lsn 0 {vcm}
vhc hc 0 0.27
vhp hp 0 0.6
vhn hn 0 0.6
rhc hc xint.xamp.cmfb 100meg noisy=0
rhp hp xint.sump 100meg noisy=0
rhn hn xint.sumn 100meg noisy=0
.control
tran 1n 10.7372u

* node values at the end of the last p2
meas tran hc find v(xint.xamp.cmfb) at=1.072819e-05
meas tran hp find v(xint.sump) at=1.072819e-05
meas tran hn find v(xint.sumn) at=1.072819e-05
let ocm = (v(outp) + v(outn))/2
meas tran tcm find ocm at=1.072819e-05
set tcm = $&tcm
set hc = $&hc
set hp = $&hp
set hn = $&hn
set sc = $&hc
set sp = $&hp
set sn = $&hn

* Trim the holding sources so that the held nodes sit at the transient values,
* as int1_loop does.
repeat 5
  alter vhc dc = $sc
  alter vhp dc = $sp
  alter vhn dc = $sn
  op
  let next = $sc + $hc - v(xint.xamp.cmfb)
  set sc = $&next
  let next = $sp + $hp - v(xint.sump)
  set sp = $&next
  let next = $sn + $hn - v(xint.sumn)
  set sn = $&next
end

* Trim the common-mode holder until the held output common mode equals the
* transient's, by secant steps of at most 2 mV as int1_loop does.
set xa = 0
alter vhc dc = $sc
alter vhp dc = $sp
alter vhn dc = $sn
op
let error = (v(outp) + v(outn))/2 - $tcm
set ea = $&error
set xb = 1e-3
alter vhc dc = $sc + $xb
op
let error = (v(outp) + v(outn))/2 - $tcm
set eb = $&error
repeat 12
  let step = 0
  let change = ($eb) - ($ea)
  if abs($eb) > 2e-5 & abs(change) > 1e-12
    let step = -($eb)*(($xb) - ($xa))/change
  end
  if step > 2e-3
    let step = 2e-3
  end
  if step < -2e-3
    let step = -2e-3
  end
  set xa = $xb
  set ea = $eb
  let next = ($xb) + step
  set xb = $&next
  alter vhc dc = $sc + $xb
  op
  let error = (v(outp) + v(outn))/2 - $tcm
  set eb = $&error
end
if abs($eb) > 1e-4
  echo "no figures: the common-mode holder did not reach the transient's output common mode"
  quit
end
set held = $curplot

* output common mode of the held state
let cmerr = 1000*((v(outp) + v(outn))/2 - v(vcm))
echo "cm_err_mv = $&cmerr"

* Open-loop gain, driven through the summing-node holders. Above a few hundred Hz
* the capacitors take over the summing nodes from the holders, but the ratio of the
* output to the OTA's own input stays its gain under the integrator's load. Above
* 10 MHz that ratio flattens near 0 dB through the feedthrough of Ci, so the
* unity-gain frequency is the gain-bandwidth product at 1 MHz, where the gain falls
* at 20 dB a decade.
alter vhp acmag = 0.5
alter vhn acmag = 0.5
alter vhn acphase = 180
ac dec 20 1 100meg
let gain = (v(outp) - v(outn))/(v(xint.sumn) - v(xint.sump))
let gain_db = vdb(gain)
let gain_deg = 180/pi*cph(gain)
let a0 = 1e99
let a1m = 1e99
let deg1m = 1e99
meas ac a0 find gain_db at=10
meas ac a1m find gain_db at=1meg
meas ac deg1m find gain_deg at=1meg
if a0 < 1e98 & a1m < 1e98
  echo "ota1_a0_db = $&a0"
  if abs(deg1m + 90) < 10
    let gbw_mhz = 10^(a1m/20)
    echo "ota1_gbw_mhz = $&gbw_mhz"
  else
    echo "no gbw: the phase at 1 MHz is $&deg1m deg, not near -90"
  end
end
alter vhp acmag = 0
alter vhn acmag = 0

* Input noise with the summing nodes held stiff at their levels by noiseless 1 ohm
* holders, so that the output noise is the OTA's own times its gain. The density is
* taken as white^2 + K/f, solved at 1 kHz and 1 MHz, and checked at 100 Hz and 3.98 kHz.
alter vhp dc = {$held}.v(xint.sump)
alter vhn dc = {$held}.v(xint.sumn)
alter rhp resistance = 1
alter rhn resistance = 1
noise v(outp,outn) vhp dec 10 100 1meg
setplot previous
let s100 = inoise_spectrum[0]^2
let s1k = inoise_spectrum[10]^2
let s4k = inoise_spectrum[16]^2
let s1m = inoise_spectrum[40]^2
let k = (s1k - s1m)/(1/1k - 1/1meg)
let w2 = s1m - k/1meg
if k > 0 & w2 > 0
  let fit100 = 100*abs((w2 + k/100)/s100 - 1)
  let fit4k = 100*abs((w2 + k/frequency[16])/s4k - 1)
  let white_nv = 1e9*sqrt(w2)
  echo "ota1_white_nv = $&white_nv"
  echo "ota1_flicker_v2 = $&k"
  echo "ota1_fit_100_pct = $&fit100"
  echo "ota1_fit_4k_pct = $&fit4k"
end
.endc

.end
