Preamp gain, corners and input noise from the electrode

* supplies and references, ramped from zero for the settling transient
vsup vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vcmsrc vcmsrc 0 dc {vcm} pwl(0 0 100u {vcm})
rcm vcmsrc vcm 100
ccm vcm 0 100n
vrefp vrefp 0 dc {vcm+vref/2} pwl(0 0 100u {vcm+vref/2})
vrefn vrefn 0 dc {vcm-vref/2} pwl(0 0 100u {vcm-vref/2})
vsum sum 0 dc 0.6 pwl(0 0 100u 0.6)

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

* scripts/preamp_start.tcl starts the .op from this circuit's settled levels. The kit
* resistor's internal nodes carry almost no current, so the pivot limits are lowered.
.option pivtol=1e-20 pivrel=1e-8 itl1=20000 gminsteps=100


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

* gain and corners, as preamp_ac
ac dec 20 1u 100meg
let gain_db = 1e99
let gmax = 1e99
let f_high = 1e99
let f_low = 1e99
meas ac gain_db find vdb(out) at=1k
meas ac gmax max vdb(out)
let g3 = gmax - 3
meas ac f_low when vdb(out)=g3 rise=1
meas ac f_high when vdb(out)=g3 fall=last
if gain_db < 1e98
  echo "pre_gain_db = $&gain_db"
end
if f_low < 1e98
  echo "pre_flow_hz = $&f_low"
end
if f_high < 1e98
  let f_high_khz = f_high/1e3
  echo "pre_fhigh_khz = $&f_high_khz"
end

* integrated input noise, as preamp_noise
noise v(out) vel dec 50 100 4k
let vn_uvrms = 1e99
let vn_uvrms = inoise_total*1e6
if vn_uvrms < 1e98
  echo "pre_noise_uvrms = $&vn_uvrms"
end
set band = $&vn_uvrms

* The density is taken as white^2 + K/f. The white level is solved from the
* densities at 1 kHz and 100 kHz. Below about 300 Hz the chains add noise that
* falls faster than 1/f, so K is then set to give the measured power over 100 Hz to
* 4 kHz; the slope at 1 kHz alone is printed beside it.
noise v(out) vel dec 10 1k 100k
setplot previous
let s1k = inoise_spectrum[0]^2
let s100k = inoise_spectrum[20]^2
let k1k = (s1k - s100k)/(1/1k - 1/100k)
let w2 = s100k - k1k/100k
let k = (($band*1e-6)^2 - w2*(4k - 100))/ln(40)
if w2 > 0 & k > 0
  let white_nv = 1e9*sqrt(w2)
  echo "pre_white_nv = $&white_nv"
  echo "pre_flicker_v2 = $&k"
  echo "pre_flicker_1k_v2 = $&k1k"
end
.endc
.end
