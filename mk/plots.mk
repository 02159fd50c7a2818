# Plots of the datasheet from recorded runs, outside CI (gnuplot with pngcairo)

PLOT_DIR := build/plots

.PHONY: model-spectrum
model-spectrum: deps rtl model extract
	rm -rf $(PLOT_DIR)/model
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 -j 1 --out $(PLOT_DIR)/model
	tclsh scripts/plot_spectrum.tcl $(PLOT_DIR)/model/spec/model/tt/model_sndr.txt $(PLOT_DIR)/model_spectrum.dat
	gnuplot -e "data='$(PLOT_DIR)/model_spectrum.dat'; out='doc/model_spectrum.png'" doc/plots/spectrum.gp
