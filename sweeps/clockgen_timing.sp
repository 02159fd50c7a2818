clockgen_timing: phase edges of clockgen on the sampling load of preamp_thd
.include $ROOT/benches/thd_bits.inc

* supplies and references as in preamp_thd
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
csupply vdd 0 1u
vcmsource cmsource 0 {vcm}
rcm cmsource vcm 100
ccm vcm 0 100n
vrefpsource refpsource 0 {vcm + vref/2}
rrefp refpsource vrefp 20
crefp vrefp 0 100n
vrefnsource refnsource 0 {vcm - vref/2}
rrefn refnsource vrefn 20
crefn vrefn 0 100n
vsumsource sumsource 0 0.6
rsum sumsource sum 100
rsumn sumsource sumn 100

* clock and bits of preamp_thd
vclock clocksource 0 pulse(0 {vdd} 488.28125n 2n 2n 486.28125n 976.5625n)
rclock clocksource clk 50
rbit bitsource bit 1k
rbitb bitbsource bitb 1k

* The preamp output is replaced by vcm through 1 kOhm. It only sets the level that the
* input switches pass, which moves their gate load very little.
voutsource outsource 0 {vcm}
rout outsource out 1k

* clockgen and its load as in preamp_thd
xclock clk p1 p1b p1e p1eb p2 p2b cmp vdd 0 clockgen
xmux out vcm vcm vcm 0 0 sp sn tst tstb rst rstb vdd 0 testmux
xsamplep sp sum vcm vrefp vrefn bit bitb p1 p1b p1e p1eb p2 p2b vdd 0 sampler side=31.55u wsw=6u
xsamplen sn sumn vcm vrefn vrefp bit bitb p1 p1b p1e p1eb p2 p2b vdd 0 sampler side=31.55u wsw=6u

.csparam half = {vdd/2}

.control
save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b)
tran 10p 3.5u 0 50p

* 50% crossings in the third clock, from its rising edge at 2.442 us
meas tran clockrise when v(clk)=half rise=1 td=2.3u
meas tran clockfall when v(clk)=half fall=1 td=2.3u
meas tran p1fall when v(p1)=half fall=1 td=2.3u
meas tran p1rise when v(p1)=half rise=1 td=2.3u
meas tran p1bfall when v(p1b)=half fall=1 td=2.3u
meas tran p1brise when v(p1b)=half rise=1 td=2.3u
meas tran p1efall when v(p1e)=half fall=1 td=2.3u
meas tran p1erise when v(p1e)=half rise=1 td=2.3u
meas tran p1ebfall when v(p1eb)=half fall=1 td=2.3u
meas tran p1ebrise when v(p1eb)=half rise=1 td=2.3u
meas tran p2fall when v(p2)=half fall=1 td=2.3u
meas tran p2rise when v(p2)=half rise=1 td=2.3u
meas tran p2bfall when v(p2b)=half fall=1 td=2.3u
meas tran p2brise when v(p2b)=half rise=1 td=2.3u

* delays from the clock edge that starts each phase edge
let p1_fall_ns = (p1fall - clockrise)*1e9
let p1b_rise_ns = (p1brise - clockrise)*1e9
let p1e_fall_ns = (p1efall - clockrise)*1e9
let p1eb_rise_ns = (p1ebrise - clockrise)*1e9
let p2_rise_ns = (p2rise - clockrise)*1e9
let p2b_fall_ns = (p2bfall - clockrise)*1e9
let p2_fall_ns = (p2fall - clockfall)*1e9
let p2b_rise_ns = (p2brise - clockfall)*1e9
let p1_rise_ns = (p1rise - clockfall)*1e9
let p1b_fall_ns = (p1bfall - clockfall)*1e9
let p1e_rise_ns = (p1erise - clockfall)*1e9
let p1eb_fall_ns = (p1ebfall - clockfall)*1e9
* Strict figures, as scripts/clock_timing.tcl takes them: a phase is on from the
* first of its gates at its on level, and off only when every gate has left it.
let p1_off = (p1fall + p1brise + abs(p1fall - p1brise))/2
let p1e_off = (p1efall + p1ebrise + abs(p1efall - p1ebrise))/2
let first_off = (p1_off + p1e_off + abs(p1_off - p1e_off))/2
let second_on = (p2rise + p2bfall - abs(p2rise - p2bfall))/2
let p1_on = (p1rise + p1bfall - abs(p1rise - p1bfall))/2
let p1e_on = (p1erise + p1ebfall - abs(p1erise - p1ebfall))/2
let first_on = (p1_on + p1e_on - abs(p1_on - p1e_on))/2
let second_off = (p2fall + p2brise + abs(p2fall - p2brise))/2
let input_leaves = (p1fall + p1brise - abs(p1fall - p1brise))/2
let gap_p1_p2_ns = (second_on - first_off)*1e9
let gap_p2_p1_ns = (first_on - second_off)*1e9
let lead_ns = (input_leaves - p1e_off)*1e9
print clockrise clockfall
print gap_p1_p2_ns gap_p2_p1_ns lead_ns
print p1e_fall_ns p1eb_rise_ns p1_fall_ns p1b_rise_ns p2_rise_ns p2b_fall_ns
print p2_fall_ns p2b_rise_ns p1e_rise_ns p1eb_fall_ns p1_rise_ns p1b_fall_ns
.endc
.end
