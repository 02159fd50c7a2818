preamp loop gain, broken between out and fbk

* supplies and references, ramped from zero for the settling transient
vsup vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vcmsrc vcmsrc 0 dc {vcm} pwl(0 0 100u {vcm})
rcm vcmsrc vcm 100
ccm vcm 0 100n
vrefp vrefp 0 dc {vcm+vref/2} pwl(0 0 100u {vcm+vref/2})
vrefn vrefn 0 dc {vcm-vref/2} pwl(0 0 100u {vcm-vref/2})
vsum sum 0 dc 0.6 pwl(0 0 100u 0.6)

* electrode model, with 1 TOhm across each Ce for a DC path
vel elsrc 0 dc 0 
rel elsrc e1 10k
cel e1 elec 1n
rhel e1 elec 1T
vref refsrc 0 dc 0
rref refsrc e2 10k
cref e2 refp 1n
rhref e2 refp 1T

xdut elec refp out fbk vcm ib1 ib2 vdd 0 preamp_core

* scripts/preamp_start.tcl starts the .op from this circuit's settled levels. The kit
* resistor's internal nodes carry almost no current, so the pivot limits are lowered.
.option pivtol=1e-20 pivrel=1e-8 itl1=20000 gminsteps=100


* Voltage injection is enough here: fbk sees about 100 fF, out sees Cres, so the
* impedance ratio is over 1e4 at the crossover.
vinj fbk out dc 0 ac 1

* OTA reference diodes
xib1 ib1 ib1 0 0 sg13_lv_nmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xib2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u

* modulator input in the sampling phase
xmux out vcm vcm vcm 0 0 sp sn tst tstb rst rstb vdd 0 testmux
xsmp sp sum vcm vrefp vrefn 0 vdd vdd 0 vdd 0 0 vdd vdd 0 sampler

.control
op
let out_err = abs(v(out) - 0.6)
if out_err > 0.05
  echo "no figures: out sits at $&v(out) V, the operating point is off"
  quit
end

ac dec 50 1 100meg
let tloop = -v(out)/v(fbk)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let fc = 1e99
let phc = 1e99
meas ac fc when tdb=0 fall=last
meas ac phc find tph at=fc
if phc < 1e98
  let pm_deg = 180 + phc
  echo "pm_deg = $&pm_deg"
end
.endc
.end
