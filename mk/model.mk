MODEL_RUNS := build/signoff/model
SIGNOFF_JOBS ?=

.PHONY: linearity-long linearity-plot

# the model bench at the five corners writes each corner's parameter file, then the model is swept at each
linearity-long: all
	signoff sim $(CONFIG) model --samples 0 $(if $(SIGNOFF_JOBS),-j $(SIGNOFF_JOBS)) --out $(MODEL_RUNS)
	python3 model/linearity.py $(MODEL_RUNS)

linearity-plot: doc/plots/linearity.png

doc/plots/linearity.png: doc/linearity.csv scripts/linearity_plot.py
	python3 scripts/linearity_plot.py
