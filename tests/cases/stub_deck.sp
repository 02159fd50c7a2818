* stub deck for the tests of scripts/channel_tran.tcl
.include $ROOT/tests/cases/stub_include.inc
.control
tran 20n 290u
.endc
.end
