Integrator steps from zero supply: slew rate and settling time constant of both OTAs

.include $ROOT/cells/integ1.spice
.include $ROOT/cells/integ2.spice

.param tper=976.5625n thalf=488.28125n

* Supplies, references and bias ramp from zero, so that the run starts from a
* defined state without an operating point.
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vcm vcms 0 pwl(0 0 1u {vcm})
rcm vcms vcm 100
vrp vrefps 0 pwl(0 0 1u {vcm+vref/2})
rrp vrefps vrefp 100
vrn vrefns 0 pwl(0 0 1u {vcm-vref/2})
rrn vrefns vrefn 100
iib1 vdd ib1 pwl(0 0 1u 5u)
iib2 vdd ib2 pwl(0 0 1u 3u)

* reset for the first three clocks
vrst rsts 0 pwl(0 0 1u {vdd} {3*tper} {vdd} {3*tper+2n} 0)
rrst rsts rst 200
vrstb rstbs 0 pwl(0 0 {3*tper} 0 {3*tper+2n} {vdd})
rrstb rstbs rstb 200

* clock phases with 2 ns edges behind 200 ohm, as in int1_loop
vp1 p1s 0 pulse({vdd} 0 {thalf-12n} 2n 2n {thalf+10n} {tper})
vp1b p1bs 0 pulse(0 {vdd} {thalf-12n} 2n 2n {thalf+10n} {tper})
vp1e p1es 0 pulse({vdd} 0 {thalf-17n} 2n 2n {thalf+15n} {tper})
vp1eb p1ebs 0 pulse(0 {vdd} {thalf-17n} 2n 2n {thalf+15n} {tper})
vp2 p2s 0 pulse(0 {vdd} {thalf+2n} 2n 2n {thalf-16n} {tper})
vp2b p2bs 0 pulse({vdd} 0 {thalf+2n} 2n 2n {thalf-16n} {tper})
rp1 p1s p1 200
rp1b p1bs p1b 200
rp1e p1es p1e 200
rp1eb p1ebs p1eb 200
rp2 p2s p2 200
rp2b p2bs p2b 200

* Full-scale steps. From the fourth clock the input swaps between vcm +- vref/2 and
* vcm -+ vref/2 each clock with the DAC against it, so each integrating phase moves
* the differential output by 0.4 V, down in one clock and up in the next.
vinp inps 0 pulse({vcm+vref/2} {vcm-vref/2} {3*tper+5n} 2n 2n {tper-4n} {2*tper})
vinn inns 0 pulse({vcm-vref/2} {vcm+vref/2} {3*tper+5n} 2n 2n {tper-4n} {2*tper})
rinp inps inp 1k
rinn inns inn 1k
vbit bits 0 pulse(0 {vdd} {3*tper+5n} 2n 2n {tper-4n} {2*tper})
vbitb bitbs 0 pulse({vdd} 0 {3*tper+5n} 2n 2n {tper-4n} {2*tper})
rbit bits bit 200
rbitb bitbs bitb 200

* integ1
x1 inp inn o1p o1n vcm vrefp vrefn bit bitb p1 p1b p1e p1eb p2 p2b rst rstb ib1 vdd vss integ1
xlp o1p lp vcm vrefp vrefn bit bitb p1 p1b p1e p1eb p2 p2b vdd vss sampler side=12.86u wsw=1.5u
xln o1n ln vcm vrefn vrefp bit bitb p1 p1b p1e p1eb p2 p2b vdd vss sampler side=12.86u wsw=1.5u
vlp lp 0 pwl(0 0 1u {vcm})
vln ln 0 pwl(0 0 1u {vcm})

* integ2
x2 inp inn o2p o2n vcm vrefp vrefn bit bitb p1 p1b p1e p1eb p2 p2b rst rstb ib2 vdd vss integ2
xcp o2p vss cap_cmim w=4u l=4u
xcn o2n vss cap_cmim w=4u l=4u

.control
tran 0.2n 6.825u 0 1n uic

* deriv fails on the uneven steps around the clock edges, so the record is resampled first
linearize

* Integrating phases of the fifth clock (a fall) and the sixth (a rise), each from
* just before p2 rises to 2 ns before it falls. The bottom plates' jump first kicks
* the output against the step through Ci, so the rate is taken in the step's
* direction only. The settling error, as a fraction of the step, is set to 1 before
* the window and 0 after it, so that its last falls through 0.1 and 0.01 lie
* inside the window. The time constant is the time from 10% to 1% over ln 10.

* OTA1
let d = v(o1p) - v(o1n)
let rate = deriv(d)/1e6
let slew = 1e99
let tau = 0
foreach clock 5 6
  let begin = $clock*976.5625e-9 + 490e-9
  let end = $clock*976.5625e-9 + 962.5625e-9
  meas tran first find d at=$&begin
  meas tran last find d at=$&end
  let sign = 1
  if last < first
    let sign = -1
  end
  let inside = (time ge begin) & (time le end)
  let along = sign*rate*inside
  meas tran peak max along
  if peak < slew
    let slew = peak
  end
  let error = abs(d - last)/abs(last - first)*inside + (time lt begin)
  let t10 = -1
  let t01 = -1
  meas tran t10 when error=0.1 fall=last
  meas tran t01 when error=0.01 fall=last
  let fit = 1e99
  if t10 > begin & t01 > t10
    let fit = (t01 - t10)/ln(10)
  end
  if fit > tau
    let tau = fit
  end
end
if slew > 0 & slew < 1e98
  echo "ota1_slew_vus = $&slew"
end
if tau < 1e98
  let tau_ns = tau*1e9
  echo "ota1_tau_ns = $&tau_ns"
end

* OTA2
let d = v(o2p) - v(o2n)
let rate = deriv(d)/1e6
let slew = 1e99
let tau = 0
foreach clock 5 6
  let begin = $clock*976.5625e-9 + 490e-9
  let end = $clock*976.5625e-9 + 962.5625e-9
  meas tran first find d at=$&begin
  meas tran last find d at=$&end
  let sign = 1
  if last < first
    let sign = -1
  end
  let inside = (time ge begin) & (time le end)
  let along = sign*rate*inside
  meas tran peak max along
  if peak < slew
    let slew = peak
  end
  let error = abs(d - last)/abs(last - first)*inside + (time lt begin)
  let t10 = -1
  let t01 = -1
  meas tran t10 when error=0.1 fall=last
  meas tran t01 when error=0.01 fall=last
  let fit = 1e99
  if t10 > begin & t01 > t10
    let fit = (t01 - t10)/ln(10)
  end
  if fit > tau
    let tau = fit
  end
end
if slew > 0 & slew < 1e98
  echo "ota2_slew_vus = $&slew"
end
if tau < 1e98
  let tau_ns = tau*1e9
  echo "ota2_tau_ns = $&tau_ns"
end
.endc

.end
