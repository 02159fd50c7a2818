# Real-number model of the preamp and modulator, with prodtest for test mode

MODEL_SOURCES := model/model_params.sv model/noise_source.sv model/flicker_noise.sv \
	model/preamp_model.sv model/integrator_model.sv model/comparator_model.sv \
	model/modulator_model.sv model/model_tb.sv rtl/prodtest.sv
MODEL_VVP := build/model/model_tb

.PHONY: model
model: $(MODEL_VVP)

$(MODEL_VVP): $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s model_tb -o $@ $(MODEL_SOURCES)
