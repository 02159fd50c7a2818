* test: whole channel in test mode, one production-test measurement at vtest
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

* tester: logic reset for the first 3 us, test raised at 5 us
vtestpin testsource 0 pwl(0 0 5u 0 5.002u {vdd})
rtest testsource test 1k
vrstn rstnsource 0 pwl(0 0 3u 0 3.002u {vdd})
rrstn rstnsource rstn 1k
vtestpsource testpsource 0 {vcm + vtest/2}
rtestp testpsource testp 100
vtestnsource testnsource 0 {vcm - vtest/2}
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
save v(clk) v(sdo) v(frame) v(xdut.xmod.o1p) v(xdut.xmod.o1n) v(vcm)
tran 2n 310u
let cycles = length(time)
if cycles < 10
  echo "test: transient stopped early"
  quit 1
end
wrdata test.txt v(clk) v(sdo) v(frame)
.endc
.end
