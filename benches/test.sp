* test: whole channel in test mode, one production-test measurement at vtest
.include $ROOT/cells/integ1.spice
.include $ROOT/cells/integ2.spice
.include $ROOT/cells/modulator.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/prodtest_cosim.inc

.param ramp=1u

* supply and references through their source impedance
* Everything ramps up from 0 V, so the operating point is the trivial one at zero supply.
* At full supply ngspice finds no operating point for the whole channel, even with the
* preamp nodeset, and its transient fallback stops on the clocked modulator. The reset
* from the test logic defines the integrators before the count starts.
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5
vcmsource cmsource 0 pwl(0 0 {ramp} {vcm})
rcm cmsource vcm 100
ccm vcm 0 100n
vrefpsource refpsource 0 pwl(0 0 {ramp} {vcm + vref/2})
rrefp refpsource vrefp 20
crefp vrefp 0 100n
vrefnsource refnsource 0 pwl(0 0 {ramp} {vcm - vref/2})
rrefn refnsource vrefn 20
crefn vrefn 0 100n

* 1.024 MHz clock, 2 ns edges
vclock clocksource 0 pulse(0 {vdd} 488.28125n 2n 2n 486.28125n 976.5625n)
rclock clocksource clk 50

* tester: logic reset until 1.5 us, test raised at 2.5 us
vtestpin testsource 0 pwl(0 0 2.5u 0 2.502u {vdd})
rtest testsource test 1k
vrstn rstnsource 0 pwl(0 0 1.5u 0 1.502u {vdd})
rrstn rstnsource rstn 1k
vtestpsource testpsource 0 pwl(0 0 {ramp} {vcm + vtest/2})
rtestp testpsource testp 100
vtestnsource testnsource 0 pwl(0 0 {ramp} {vcm - vtest/2})
rtestn testnsource testn 100

* electrode model, no signal
* 1 TOhm across each Ce gives the node ahead of Cin a DC path.
velec elecsource 0 0
re1 elecsource e1 10k
ce1 e1 elec 1n
rhold1 e1 elec 1T
vref refsource 0 0
re2 refsource e2 10k
ce2 e2 ref 1n
rhold2 e2 ref 1T

xdut elec ref vcm vrefp vrefn clk test testp testn mrst_l bit vdd 0 channel

.control
save v(clk) v(sdo) v(frame)
save v(xdut.xmod.p1) v(xdut.xmod.p1b) v(xdut.xmod.p1e) v(xdut.xmod.p1eb) v(xdut.xmod.p2) v(xdut.xmod.p2b)

* The frame falls at 287.6 us and is read on the next falling clock edge.
tran 20n 290u
let finish = time[length(time) - 1]
if finish < 289.9u
  echo "test: transient stopped at $&finish s"
  quit 1
end
wrdata test.txt v(clk) v(sdo) v(frame)

* clockgen phases from 20 to 40 us, for scripts/clock_timing.tcl
* The window keeps clock.txt near 2 MB. Every point of the whole run would be about 20 MB.
let first = 0
while time[first] < 20u
  let first = first + 1
end
let last = first
while time[last] < 40u
  let last = last + 1
end
let window = time[first,last]
let p1 = v(xdut.xmod.p1)[first,last]
let p1b = v(xdut.xmod.p1b)[first,last]
let p1e = v(xdut.xmod.p1e)[first,last]
let p1eb = v(xdut.xmod.p1eb)[first,last]
let p2 = v(xdut.xmod.p2)[first,last]
let p2b = v(xdut.xmod.p2b)[first,last]
setscale window
wrdata clock.txt p1 p1b p1e p1eb p2 p2b
.endc
.end
