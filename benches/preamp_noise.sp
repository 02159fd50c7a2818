preamp input noise, 100 Hz to 4 kHz

* supplies and references
vsup vdd 0 {vdd}
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
vrefp vrefp 0 {vcm+vref/2}
vrefn vrefn 0 {vcm-vref/2}
vsum sum 0 0.6

* electrode model, with 1 TOhm across each Ce for a DC path
vel elsrc 0 dc 0 ac 1
rel elsrc e1 10k noisy=0
cel e1 elec 1n
rhel e1 elec 1T noisy=0
vref refsrc 0 dc 0
rref refsrc e2 10k noisy=0
cref e2 refp 1n
rhref e2 refp 1T noisy=0

xdut elec refp out out vcm ib1 ib2 vdd 0 preamp_core

* The inputs reach their bias only through the gigaohm chains, so the operating point
* starts near the answer and the pivot limits are lowered for the kit resistor's
* internal nodes, which carry almost no current.
.include $ROOT/benches/preamp_nodeset.inc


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

noise v(out) vel dec 50 100 4k
setplot noise2
let vn_uvrms = 1e99
let vn_uvrms = inoise_total*1e6
if vn_uvrms < 1e98
  echo "vn_uvrms = $&vn_uvrms"
end
.endc
.end
