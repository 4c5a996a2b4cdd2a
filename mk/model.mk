# Charge model: block figures at every corner and crossing, and the DAC sizing table (outside CI)

MODEL_FIGURES := build/model

.PHONY: model-figures sizing

model-figures:
	$(PYTHON) model/blocks.py --jobs 2 --out $(MODEL_FIGURES)

# about 17 minutes on two cores: five sets of block simulations, then the model sweep
sizing: model-figures
	$(PYTHON) scripts/size_dac.py --figures $(MODEL_FIGURES) --jobs 2 > $(MODEL_FIGURES)/sizing.txt
	@cat $(MODEL_FIGURES)/sizing.txt
