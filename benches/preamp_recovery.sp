preamp overload recovery: 10 mV electrode step of 1 ms from the operating point

* supplies and references
vsup vdd 0 {vdd}
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
ccm vcm 0 100n
vrefp vrefp 0 {vcm+vref/2}
vrefn vrefn 0 {vcm-vref/2}
vsum sum 0 0.6

* electrode model, 10 mV from 1 s to 1.001 s with 1 us edges
* The step waits 1 s. From the operating point out first moves by a few mV at ss_cold,
* on the lag's time constant: with the step at 100 ms it moved 0.26 mV over the 10 ms
* before it, and came back 2 mV away from that level (doc/failures/recovery_stop.rst).
* The node names follow preamp_ac, whose settled levels are this deck's nodesets.
vel elsrc 0 pwl(0 0 1 0 1.000001 10m 1.001 10m 1.001001 0)
rel elsrc e1 10k
cel e1 elec 1n
rhel e1 elec 1T
vref refsrc 0 0
rref refsrc e2 10k
cref e2 refp 1n
rhref e2 refp 1T

xdut elec refp out out vcm ib1 ib2 vdd 0 preamp_core

.option pivtol=1e-20 pivrel=1e-8 itl1=20000 gminsteps=100
* reltol 1e-5 against the header's 1e-4. out still wanders by a few tenths of a mV
* before the step at either setting and with a 20 us step limit; abstol 1e-15 stopped
* the operating point (doc/preamp.rst, Overload recovery).
.option reltol=1e-5
* At reltol 1e-5 the Newton run from the settled start needs more than 20,000
* iterations at ss_cold on the extracted core, and ngspice's transient fallback
* then stopped at a false operating point with vcm at 0.38 V.
.option itl1=100000
* trtol 1 against the default 7: at ss_cold the step's edge stopped the run with
* "timestep too small" at vcm (doc/failures/recovery_stop.rst); trtol 1 ran through,
* and so did the header's reltol 1e-4 and trap, but those left out drifting 0.3 mV
* over the quiet time.
.option trtol=1

* OTA reference diodes
xib1 ib1 ib1 0 0 sg13_lv_nmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u
xib2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u

* modulator input in the sampling phase
xmux out vcm vcm vcm 0 0 sp sn tst tstb rst rstb vdd 0 testmux
xsmp sp sum vcm vrefp vrefn 0 vdd vdd 0 vdd 0 0 vdd vdd 0 sampler

.control
save v(out)
* 1.5 s after the step: at ss_cold out came back within 1 mV at 559 ms.
tran 10u 2.501 0 100u
let end_time = time[length(time) - 1]
if end_time < 2.5
  echo "preamp_recovery: transient stopped at $&end_time s"
  quit 1
end
let out_start = v(out)[0]
let out_err = abs(out_start - 0.6)
if out_err > 0.05
  echo "preamp_recovery: out starts at $&out_start V, the operating point is off"
  quit 1
end
wrdata recovery.txt v(out)
.endc
.end
