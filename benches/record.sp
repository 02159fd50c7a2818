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

* tester pins: recording mode, logic reset for the first 3 us
vtestpin testsource 0 0
rtest testsource test 1k
vrstn rstnsource 0 pwl(0 0 3u 0 3.002u {vdd})
rrstn rstnsource rstn 1k
vtestp testp 0 {vcm}
vtestn testn 0 {vcm}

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

.control
save v(clk) v(bit) i(vsupply) v(vcm) v(xdut.xmod.o1p) v(xdut.xmod.o1n) v(xdut.xmod.o2p) v(xdut.xmod.o2n) v(xdut.out)
tran 2n 565u
let cycles = length(time)
if cycles < 10
  echo "record: transient stopped early"
  quit 1
end
meas tran current avg i(vsupply) from=20u to=565u
meas tran supplyv avg v(supply) from=20u to=565u
let power = -current * supplyv * 1e6
echo "power_uw = $&power"
let swing1p = v(xdut.xmod.o1p) - v(vcm)
let swing1n = v(xdut.xmod.o1n) - v(vcm)
let swing2p = v(xdut.xmod.o2p) - v(vcm)
let swing2n = v(xdut.xmod.o2n) - v(vcm)
meas tran s1pmax max swing1p from=20u to=565u
meas tran s1pmin min swing1p from=20u to=565u
meas tran s1nmax max swing1n from=20u to=565u
meas tran s1nmin min swing1n from=20u to=565u
meas tran s2pmax max swing2p from=20u to=565u
meas tran s2pmin min swing2p from=20u to=565u
meas tran s2nmax max swing2n from=20u to=565u
meas tran s2nmin min swing2n from=20u to=565u
let int1 = 1000 * max(max(abs(s1pmax), abs(s1pmin)), max(abs(s1nmax), abs(s1nmin)))
let int2 = 1000 * max(max(abs(s2pmax), abs(s2pmin)), max(abs(s2nmax), abs(s2nmin)))
echo "int1_swing_mv = $&int1"
echo "int2_swing_mv = $&int2"
meas tran outpp pp v(xdut.out) from=60u to=565u
let outmv = outpp * 500
echo "preamp_peak_mv = $&outmv"
wrdata record.txt v(clk) v(bit)
.endc
.end
