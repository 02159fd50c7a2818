* prodtest RTL in Icarus through d_cosim

* inputs
* Both thresholds sit at vdd/2. A band between them makes a clock edge pass through x,
* and 0-x-1 is two posedges to the RTL.
aprodtest_in [clk rstn test bit] [prodtest_clk prodtest_rstn prodtest_test prodtest_bit] prodtest_in
.model prodtest_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-11 fall_delay=1e-11

* logic
* Icarus starts once per ngspice process. A second analysis in the same run (an op ahead
* of the tran, say) finds no ports on the model and the logic silently stays idle.
aprodtest [prodtest_clk prodtest_rstn prodtest_test prodtest_bit] [prodtest_mrst prodtest_sdo prodtest_frame] prodtest_rtl
.model prodtest_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/prodtest"] delay=1e-10

* outputs
aprodtest_out [prodtest_mrst prodtest_sdo prodtest_frame] [mrst_l sdo frame] prodtest_out
.model prodtest_out dac_bridge out_low=0 out_high={vdd} t_rise=1e-9 t_fall=1e-9
