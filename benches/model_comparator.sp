Comparator input-referred offset from slow differential ramps, up and down

.param tper=976.5625n thalf=488.28125n
.param start={4*tper} span={20*tper}

* Supplies ramp from zero, so that the run starts from a defined state without an
* operating point.
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vcm vcms 0 pwl(0 0 1u {vcm})
rcm vcms vcm 100
vrp vrefp 0 pwl(0 0 1u {vcm+vref/2})
vrn vrefn 0 pwl(0 0 1u {vcm-vref/2})

* strobe at the p1 timing of clockgen, 0.5 ns edges behind 200 ohm
vclk clks 0 pulse({vdd} 0 {thalf-12n} 0.5n 0.5n {thalf+11.5n} {tper})
rclk clks clk 200

* Ramps of 2 mV over 20 clocks, 0.1 mV a decision, rising on one comparator and
* falling on the other. Each input sees integ2's output: about 1 kohm and 0.5 pF.
vupp upps 0 pwl(0 0 1u {vcm-0.5m} {start} {vcm-0.5m} {start+span} {vcm+0.5m})
vupn upns 0 pwl(0 0 1u {vcm+0.5m} {start} {vcm+0.5m} {start+span} {vcm-0.5m})
vdownp downps 0 pwl(0 0 1u {vcm+0.5m} {start} {vcm+0.5m} {start+span} {vcm-0.5m})
vdownn downns 0 pwl(0 0 1u {vcm-0.5m} {start} {vcm-0.5m} {start+span} {vcm+0.5m})
rinpup upps inpup 1k
rinnup upns innup 1k
xcipup inpup vss cap_cmim w=22u l=22u
xcinup innup vss cap_cmim w=22u l=22u
xup inpup innup clk bitup bitbup vdd vss comparator
rinpdown downps inpdown 1k
rinndown downns inndown 1k
xcipdown inpdown vss cap_cmim w=22u l=22u
xcindown inndown vss cap_cmim w=22u l=22u
xdown inpdown inndown clk bitdown bitbdown vdd vss comparator

* The bit drives the DAC switches of both integrators: four input branches a side
xs1up vcm vcm vcm vrefp vrefn bitup bitbup vss vdd vss vdd vdd vss vdd vss sampler side=31.55u wsw=6u
xs2up vcm vcm vcm vrefn vrefp bitup bitbup vss vdd vss vdd vdd vss vdd vss sampler side=31.55u wsw=6u
xs3up vcm vcm vcm vrefp vrefn bitup bitbup vss vdd vss vdd vdd vss vdd vss sampler side=12.86u wsw=1.5u
xs4up vcm vcm vcm vrefn vrefp bitup bitbup vss vdd vss vdd vdd vss vdd vss sampler side=12.86u wsw=1.5u
xs1down vcm vcm vcm vrefp vrefn bitdown bitbdown vss vdd vss vdd vdd vss vdd vss sampler side=31.55u wsw=6u
xs2down vcm vcm vcm vrefn vrefp bitdown bitbdown vss vdd vss vdd vdd vss vdd vss sampler side=31.55u wsw=6u
xs3down vcm vcm vcm vrefp vrefn bitdown bitbdown vss vdd vss vdd vdd vss vdd vss sampler side=12.86u wsw=1.5u
xs4down vcm vcm vcm vrefn vrefp bitdown bitbdown vss vdd vss vdd vdd vss vdd vss sampler side=12.86u wsw=1.5u

.control
tran 0.5n 24u 0 2n uic

* The decision that flips the bit is taken at the strobe's rising edge at the start
* of that clock. Its trip point lies between the ramp's levels at that strobe and
* the one before, and the offset is the mean of the rising and falling ramps' trip
* points, which cancels the latch's memory.
let vdup = v(upps) - v(upns)
let vddown = v(downps) - v(downns)
let tup = -1
let tdown = -1
meas tran tup when v(bitup)=0.6 rise=1 td=5u
meas tran tdown when v(bitdown)=0.6 fall=1 td=5u
if tup > 0 & tdown > 0
  let at = (floor(tup/976.5625e-9) - 0.5)*976.5625e-9
  meas tran trip_up find vdup at=$&at
  let at = (floor(tdown/976.5625e-9) - 0.5)*976.5625e-9
  meas tran trip_down find vddown at=$&at
  let offset = 500*(trip_up + trip_down)
  let up_mv = 1000*trip_up
  let down_mv = 1000*trip_down
  echo "cmp_trip_up_mv = $&up_mv"
  echo "cmp_trip_down_mv = $&down_mv"
  echo "cmp_offset_mv = $&offset"
end
.endc

.end
