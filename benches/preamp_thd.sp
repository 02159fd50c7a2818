* preamp_thd: 1 mV, 1 kHz through the electrode model, preamp driving the clocked input of integ1
.include $ROOT/benches/thd_bits.inc

* supplies and references through their source impedance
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

* integ1's summing node, held near its virtual-ground level
vsumsource sumsource 0 0.6
rsum sumsource sum 100

* 1.024 MHz clock, 2 ns edges, and the modulator's bits for this tone
vclock clocksource 0 pulse(0 {vdd} 488.28125n 2n 2n 486.28125n 976.5625n)
rclock clocksource clk 50
rbit bitsource bit 1k
rbitb bitbsource bitb 1k

* integ1's phases, 0.5 ns edges through 200 Ohm
* Each source crosses half supply where clockgen's phase did, at the delays after the
* clock edges (50% points) printed by `signoff sim sweeps/clockgen_timing.toml
* clockgen_timing --corner tt --samples 0` with the cell of eeb100c.
* The same delays serve every corner; clockgen itself runs in record and test.
.param period=976.5625n clockrise=489.28125n clockfall=977.5625n edge=0.5n
vp1e p1esource 0 pulse({vdd} 0 {clockrise + 10.562n - edge/2} {edge} {edge} {clockfall + 20.699n - clockrise - 10.562n - edge} {period})
vp1eb p1ebsource 0 pulse(0 {vdd} {clockrise + 10.641n - edge/2} {edge} {edge} {clockfall + 20.817n - clockrise - 10.641n - edge} {period})
vp1 p1source 0 pulse({vdd} 0 {clockrise + 20.410n - edge/2} {edge} {edge} {clockfall + 30.443n - clockrise - 20.410n - edge} {period})
vp1b p1bsource 0 pulse(0 {vdd} {clockrise + 20.482n - edge/2} {edge} {edge} {clockfall + 30.547n - clockrise - 20.482n - edge} {period})
vp2 p2source 0 pulse(0 {vdd} {clockrise + 30.548n - edge/2} {edge} {edge} {clockfall + 10.509n - clockrise - 30.548n - edge} {period})
vp2b p2bsource 0 pulse({vdd} 0 {clockrise + 30.612n - edge/2} {edge} {edge} {clockfall + 10.522n - clockrise - 30.612n - edge} {period})
rp1e p1esource p1e 200
rp1eb p1ebsource p1eb 200
rp1 p1source p1 200
rp1b p1bsource p1b 200
rp2 p2source p2 200
rp2b p2bsource p2b 200

* electrode model, 1 mV at 1 kHz
* The node between Ce and Cin has no DC path, so 1 TOhm across each Ce
* gives the operating point one; it is far above Ce's impedance at 1 kHz.
velec elecsource 0 sin(0 1m 1k)
re1 elecsource e1 10k
ce1 e1 elec 1n
rhold1 e1 elec 1T
vref refsource 0 0
re2 refsource e2 10k
ce2 e2 ref 1n
rhold2 e2 ref 1T

xdut elec ref out out vcm ib1 ib2 vdd 0 preamp_core

* The clocked load keeps Newton from the chain operating point, so scripts/preamp_start.tcl
* holds the preamp nodes at their settled levels in preamp_ac's circuit and releases them
* at t = 0.
.option pivtol=1e-20 pivrel=1e-8


* OTA reference diodes on the modulator bias outputs
xib1 ib1 ib1 0 0 sg13_lv_nmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xib2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u

* modulator input: selector in recording mode, both integ1 branches
xmux out vcm vcm vcm 0 0 sp sn tst tstb rst rstb vdd 0 testmux
xsamplep sp sum vcm vrefp vrefn bit bitb p1 p1b p1e p1eb p2 p2b vdd 0 sampler side=31.55u wsw=6u
xsamplen sn sumn vcm vrefn vrefp bit bitb p1 p1b p1e p1eb p2 p2b vdd 0 sampler side=31.55u wsw=6u
rsumn sumsource sumn 100

* Every clock edge costs about 60 time points, and at gear and reltol 1e-4 the run would
* take over two hours. Gear at reltol 1e-3 and trtol 7 took about 45 minutes with clockgen
* in the deck and 20 to 24 CPU minutes on bench phases. Trapezoidal steps at trtol 14
* stopped with "timestep too small" at clockgen's squaring inverter once the lag well was
* in; on bench phases they ran through at every corner in 20 to 21 CPU minutes but read
* tt 1.0 dB off gear, more than the 0.5 dB that a cheaper setting may move a figure, so
* gear stays (doc/ci_time.rst). The supply needs 1 uF, so that its 0.5 ohm time
* constant stays far above the 50 ns step.
.option method=gear reltol=1e-3 trtol=7

.control
save v(clk) v(out)
tran 5n 2.51m 0 50n
let cycles = length(time)
if cycles < 10
  echo "preamp_thd: transient stopped early"
  quit 1
end
wrdata thd.txt v(clk) v(out)
.endc
.end
