* record: whole channel and test logic, 2 kHz tone at 1 mV from the electrode model
.include $ROOT/cells/integ1.spice
.include $ROOT/cells/integ2.spice
.include $ROOT/cells/modulator.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/prodtest_cosim.inc

* supply and references through their source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vcmsource cmsource 0 {vcm}
rcm cmsource vcm 100
ccm vcm 0 100n
vrefpsource refpsource 0 {vcm + vref/2}
rrefp refpsource vrefp 20
crefp vrefp 0 100n
vrefnsource refnsource 0 {vcm - vref/2}
rrefn refnsource vrefn 20
crefn vrefn 0 100n

* 1.024 MHz clock, 2 ns edges
vclock clocksource 0 pulse(0 {vdd} 488.28125n 2n 2n 486.28125n 976.5625n)
rclock clocksource clk 50

* tester pins: recording mode, test logic held in reset
vtestpin testsource 0 0
rtest testsource test 1k
vrstn rstnsource 0 0
rrstn rstnsource rstn 1k
vtestpsource testpsource 0 {vcm}
rtestp testpsource testp 100
vtestnsource testnsource 0 {vcm}
rtestn testnsource testn 100

* electrode model, 1 mV at 2 kHz from t = 0
* 1 TOhm across each Ce gives the node ahead of Cin a DC path.
velec elecsource 0 sin(0 1m 2k)
re1 elecsource e1 10k
ce1 e1 elec 1n
rhold1 e1 elec 1T
vref refsource 0 0
re2 refsource e2 10k
ce2 e2 ref 1n
rhold2 e2 ref 1T

xdut elec ref vcm vrefp vrefn clk test testp testn mrst_l bit vdd 0 channel

* start state
* The run starts from the settled state at full supply. The preamp inputs settle through
* the bias chains over tens of milliseconds, so scripts/channel_tran.tcl holds every preamp
* node at its settled level in preamp_ac's circuit. The summing and common-mode feedback
* nodes of both integrators touch only capacitors and gates in the sampling phase, so they
* start at their tt levels and settle within the 64 clocks that the decode drops.
.option pivtol=1e-20 pivrel=1e-8
.ic v(xdut.xmod.xint1.sump)=0.6 v(xdut.xmod.xint1.sumn)=0.6
+ v(xdut.xmod.xint2.sump)=0.6 v(xdut.xmod.xint2.sumn)=0.6
+ v(xdut.xmod.xint1.xamp.cmfb)=0.27 v(xdut.xmod.xint2.xamp.cmfb)=0.25

.control
save v(clk) v(bit) i(vsupply) v(vdd) v(vcm) v(xdut.out)
save i(vcmsource) i(vrefpsource) i(vrefnsource) v(vrefp) v(vrefn)
save v(xdut.xmod.o1p) v(xdut.xmod.o1n) v(xdut.xmod.o2p) v(xdut.xmod.o2n)

* 64 settling clocks and one period of the tone end at 562.0 us
tran 20n 563u
let finish = time[length(time) - 1]
if finish < 562.9u
  echo "record: transient stopped at $&finish s"
  quit 1
end

* power delivered to the channel by the supply, vcm and both references
let delivered = -i(vsupply)*v(vdd) - i(vcmsource)*v(vcm) - i(vrefpsource)*v(vrefp) - i(vrefnsource)*v(vrefn)
let supplied = -i(vsupply)*v(vdd)
meas tran channel avg delivered from=20u to=563u
meas tran supplypin avg supplied from=20u to=563u
let power = channel * 1e6
let supply_uw = supplypin * 1e6
echo "supply_uw = $&supply_uw"
echo "power_uw = $&power"

* integrator peak swings per side
let swing1p = abs(v(xdut.xmod.o1p) - v(vcm))
let swing1n = abs(v(xdut.xmod.o1n) - v(vcm))
let swing2p = abs(v(xdut.xmod.o2p) - v(vcm))
let swing2n = abs(v(xdut.xmod.o2n) - v(vcm))
meas tran peak1p max swing1p from=20u to=563u
meas tran peak1n max swing1n from=20u to=563u
meas tran peak2p max swing2p from=20u to=563u
meas tran peak2n max swing2n from=20u to=563u
let int1 = 1000 * max(peak1p, peak1n)
let int2 = 1000 * max(peak2p, peak2n)
echo "int1_swing_mv = $&int1"
echo "int2_swing_mv = $&int2"

* preamp output amplitude
meas tran outpp pp v(xdut.out) from=60u to=563u
let outmv = outpp * 500
echo "preamp_peak_mv = $&outmv"

wrdata record.txt v(clk) v(bit)
.endc
.end
