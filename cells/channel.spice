* Recording channel: preamp and modulator
.subckt channel elec ref vcm vrefp vrefn clk test testp testn mrst bit vdd vss

* out and fbk are separate pins of the core so that the loop can be opened
xpre elec ref out out vcm ib1 ib2 vdd vss preamp_core
xmod out vcm vrefp vrefn clk test testp testn mrst ib1 ib2 bit vdd vss modulator
.ends channel
