preamp core gain at 1 kHz, electrode to out, sampling capacitor load

* supply and vcm through their source impedance, ramped from zero for the settling transient
vsupply supply 0 dc {vdd} pwl(0 0 100u {vdd})
rsupply supply vdd 10
cdecouple vdd 0 100n
vcmsource cmsource 0 dc {vcm} pwl(0 0 100u {vcm})
rcm cmsource vcm 100
ccm vcm 0 100n

* electrode model, with 1 TOhm across each Ce for a DC path
vel elsrc 0 dc 0 ac 1
rel elsrc e1 10k
cel e1 elec 1n
rhel e1 elec 1T
vref refsrc 0 dc 0
rref refsrc e2 10k
cref e2 refp 1n
rhref e2 refp 1T

xdut elec refp out out vcm ib1 ib2 vdd 0 preamp_core

* scripts/preamp_start.tcl starts the .op from this circuit's settled levels. The kit
* resistor's internal nodes carry almost no current, so the pivot limits are lowered.
.option pivtol=1e-20 pivrel=1e-8 itl1=20000 gminsteps=100

* OTA reference diodes
xib1 ib1 ib1 0 0 sg13_lv_nmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xib2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u

* modulator sampling capacitor, about 1 pF
xload out vcm cap_cmim w=31.55u l=31.55u

.control
op

* operating point
* An .op that falls back to ngspice's transient start finds the ramps at zero, with out
* right beside a vcm of 0 V, so vcm is also held to its source's dc value.
let vcm_set = @vcmsource[dc]
let vcm_err = abs(v(vcm) - vcm_set)
let out_shift_mv = (v(out) - v(vcm))*1e3
let out_err = abs(v(out) - v(vcm))
if vcm_err > 0.01 or out_err > 0.05
  echo "no figure: out sits at $&v(out) V and vcm at $&v(vcm) V, the operating point is off"
  quit
end

* The input chains carry the pair's gate current from each input to vbin or x, with a
* drop of 35 to 75 mV. An input that has not settled sits lower, so a drop under 10 mV
* gives no figure.
let non_drop = v(xdut.nnon) - v(xdut.vbin)
let inv_drop = v(xdut.ninv) - v(xdut.x)
if non_drop < 0.01 or non_drop > 0.15 or inv_drop < 0.01 or inv_drop > 0.15
  echo "no figure: input chains not settled, drops of $&non_drop V and $&inv_drop V"
  quit
end
echo "out_shift_mv = $&out_shift_mv"

* gain
ac lin 1 1k 1k
let gain_db = vdb(out)
echo "gain_db = $&gain_db"
.endc
.end
