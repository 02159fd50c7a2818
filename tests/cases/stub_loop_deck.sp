stub loop deck for the tests of scripts/loop_start.tcl
.include $ROOT/tests/cases/stub_include.inc
.control
tran 1n 10u
meas tran hc find v(x060.xamp.cmfb) at=9.5e-06
meas tran hp find v(x060.sump) at=9.5e-06
op
.endc
.end
