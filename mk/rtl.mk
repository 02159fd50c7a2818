# prodtest for ngspice d_cosim (Icarus)

RTL_SOURCES := rtl/prodtest.sv
RTL_VVP := build/rtl/prodtest

.PHONY: rtl
rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL_SOURCES)
