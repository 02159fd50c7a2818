bias start-up after a supply ramp or from the zero-current state

.csparam ramp_us = {ramp_us}

* ramp_us = 0 holds the supply at vdd from t = 0
vsup vdd 0 pwl(0 {vdd*(1-min(ramp_us,1))} {max(ramp_us,0.001)*1u} {vdd})
vcmsrc vcmsrc 0 pwl(0 0 {max(ramp_us,0.001)*1u} {vcm})
rcm vcmsrc vcm 100
vrefp vrefp 0 {vcm+vref/2}
vrefn vrefn 0 {vcm-vref/2}
vsum sum 0 0.6

* electrodes at rest
rel 0 e1 10k
cel e1 elec 1n
rhel e1 elec 1T
rref 0 e2 10k
cref e2 refp 1n
rhref e2 refp 1T

xdut elec refp out out vcm ib1 ib2 vdd 0 preamp_core

* OTA reference diodes, ib1 sensed
vsense ib1 ib1d 0
xib1 ib1d ib1d 0 0 sg13_lv_nmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xib2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u

* modulator input in the sampling phase
xmux out vcm vcm vcm 0 0 sp sn tst tstb rst rstb vdd 0 testmux
xsmp sp sum vcm vrefp vrefn 0 vdd vdd 0 vdd 0 0 vdd vdd 0 sampler

* zero-current state of the beta multiplier
* The extracted core is flat, so the bias cell's ns is xbias_ns. ngspice drops an .ic
* on a node that does not exist without a word.
.param vbp0={vdd*(1-min(ramp_us,1))}
.ic v(xdut.vbp)=vbp0 v(xdut.vbn)=0 v(xdut.xbias_ns)=0

.control
save i(vsense) v(vdd)
let tend = ramp_us*1e-6
let tfin = tend + 50e-6
let tstop = tend + 60e-6
tran 20n $&tstop uic
let ib = i(vsense)
let ifin = 1e99
meas tran ifin find ib at=$&tfin
if ifin > 1e98
  echo "no figure: final current not measured"
  quit
end
if ifin < 2.5e-6
  echo "no figure: ib1 ends at $&ifin A, the bias is not running"
  quit
end
* walk back from the end to the last sample outside +-2% of ifin
let t = time
let k = length(t) - 1
let tlast = 0
while k > 0
  let err = abs(ib[k] - ifin)
  if err > 0.02*ifin
    let tlast = t[k+1]
    break
  end
  let k = k - 1
end
let start_us = (tlast - tend)*1e6
if start_us < 0
  let start_us = 0
end
echo "start_us = $&start_us"
.endc
.end
