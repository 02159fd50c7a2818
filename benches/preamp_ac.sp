preamp gain and bandwidth, electrode to out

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

* modulator input in the sampling phase
xmux out vcm vcm vcm 0 0 sp sn tst tstb rst rstb vdd 0 testmux
xsmp sp sum vcm vrefp vrefn 0 vdd vdd 0 vdd 0 0 vdd vdd 0 sampler

.control
op

* output offset, printed ahead of the check so that every mismatch sample gives one
let out_shift_mv = (v(out) - v(vcm))*1e3
let out_offset_mv = abs(out_shift_mv)
echo "out_shift_mv = $&out_shift_mv"
echo "out_offset_mv = $&out_offset_mv"

let out_err = abs(v(out) - 0.6)
if out_err > 0.05
  echo "no figures: out sits at $&v(out) V, the operating point is off"
  quit
end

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
  echo "gain_db = $&gain_db"
end
if f_high < 1e98
  let f_high_khz = f_high/1e3
  echo "f_high_khz = $&f_high_khz"
end
if f_low < 1e98
  echo "f_low_hz = $&f_low"
end

* phase at the recording tone, for the record bench's expected delay
let phase_deg = 180/pi*cph(v(out))
let phase_2k = 1e99
meas ac phase_2k find phase_deg at=2k
if phase_2k < 1e98
  echo "phase_2k_deg = $&phase_2k"
end
.endc
.end
