preamp power-up: supply ramp to settled inputs and output

* supply and references ramp together in 10 us through their source impedance
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
cdecouple vdd 0 100n
vcmsource cmsource 0 pwl(0 0 10u {vcm})
rcm cmsource vcm 100
ccm vcm 0 100n
vrefpsource refpsource 0 pwl(0 0 10u {vcm+vref/2})
rrefp refpsource vrefp 20
crefp vrefp 0 100n
vrefnsource refnsource 0 pwl(0 0 10u {vcm-vref/2})
rrefn refnsource vrefn 20
crefn vrefn 0 100n
vsumsource sumsource 0 pwl(0 0 10u 0.6)
rsum sumsource sum 100

* electrodes at rest
rel 0 e1 10k
cel e1 elec 1n
rhel e1 elec 1T
rref 0 e2 10k
cref e2 refp 1n
rhref e2 refp 1T

xdut elec refp out out vcm ib1 ib2 vdd 0 preamp_core

* OTA reference diodes
xib1 ib1 ib1 0 0 sg13_lv_nmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xib2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u

* modulator input in the sampling phase
xmux out vcm vcm vcm 0 0 sp sn tst tstb rst rstb vdd 0 testmux
xsmp sp sum vcm vrefp vrefn 0 vdd vdd 0 vdd 0 0 vdd vdd 0 sampler

* trtol 1 (against the default 7): with the 10 pF lag well the supply ramp at ss_cold
* stopped at 51 us ("timestep too small" at vdd) on the default truncation-error margin,
* under gear and trap alike; a 0.1 us step limit ran past it (doc/failures/powerup_stop.rst).
.option trtol=1
.control
save v(out) v(xdut.nnon) v(xdut.ninv)
let tramp = 10e-6
let tstop = 3

* Every node starts at 0 V. The supply ramp sets the fine steps at the start, and the
* chains settle over hundreds of ms, so the step is allowed to grow to 2 ms.
tran 1u $&tstop 0 2m uic
let points = length(time)
if points < 10
  echo "no figure: transient stopped early"
  quit
end

let last = points - 1
let outfinal = v(out)[last]
let nonfinal = v(xdut.nnon)[last]
let invfinal = v(xdut.ninv)[last]
let out_err = abs(outfinal - 0.6)
if out_err > 0.05
  echo "no figure: out ends at $&outfinal V"
  quit
end

* walk back from the end to the last sample outside the windows
let outdev = abs(v(out) - outfinal)
let nondev = abs(v(xdut.nnon) - nonfinal)
let invdev = abs(v(xdut.ninv) - invfinal)
let t = time
let k = last
let tlast = 0
while k > 0
  if outdev[k] > 0.01 or nondev[k] > 0.005 or invdev[k] > 0.005
    let tlast = t[k+1]
    break
  end
  let k = k - 1
end

* The final values are only trusted when the run spends its second half settled.
let half = tstop/2
if tlast > half
  echo "no figure: still settling at $&tlast s"
  quit
end
let start_ms = (tlast - tramp)*1e3
if start_ms < 0
  let start_ms = 0
end
echo "start_ms = $&start_ms"
.endc
.end
