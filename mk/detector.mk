# The band-energy detector: its block bench, its sign bench and the band calculation.

det-blocks: ## the detector's block bench at one corner (figures the model reads): make det-blocks CORNER=ss
	signoff sim $(CONFIG) det_blocks --corner $(CORNER) --out build/sim/det_blocks_$(CORNER)

detector: ## the detector sign bench at one corner (model's best code -2 and +2): make detector CORNER=ss
	signoff sim $(CONFIG) detector --corner $(CORNER) --out build/sim/detector_$(CORNER)

det-bands: ## band ratios of each code again from the last make detector runs (after a CTLE change)
	$(PY) -m notar.det_bands $(foreach c,tt ss ff,$(wildcard build/sim/detector_$(c)/spec/detector/$(c)))

.PHONY: det-blocks detector det-bands
