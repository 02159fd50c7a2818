* Second-order one-bit delta-sigma modulator with its input selector
.subckt modulator pre vcm vrefp vrefn clk test testp testn mrst ib1 ib2 bit vdd vss

* phases
xclock clk p1 p1b p1e p1eb p2 p2b cmp vdd vss clockgen

* input selector and control buffers
xmux pre vcm testp testn test mrst sp sn tst tstb rst rstb vdd vss testmux

* loop
xint1 sp sn o1p o1n vcm vrefp vrefn bit bitb p1 p1b p1e p1eb p2 p2b rst rstb ib1 vdd vss integ1
xint2 o1p o1n o2p o2n vcm vrefp vrefn bit bitb p1 p1b p1e p1eb p2 p2b rst rstb ib2 vdd vss integ2
xcmp o2p o2n cmp bit bitb vdd vss comparator
.ends modulator
