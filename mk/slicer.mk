# Threshold path: slicer, threshold DAC and the mismatch bench.

slicer-benches: ## the threshold path's benches at one corner: thr_dac_dc, slicer_dc, slicer (mismatch run): make slicer-benches CORNER=ss
	for b in thr_dac_dc slicer_dc slicer; do \
	  signoff sim $(CONFIG) $$b --corner $(CORNER) --out build/signoff/$${b}_$(CORNER) || exit 1; done

.PHONY: slicer-benches slicer-drift

slicer-drift: ## design run (bench slicer_drift, no row): six samples trimmed at the corner, residual again at 0 and 100 C with codes held: make slicer-drift CORNER=tt
	signoff sim $(CONFIG) slicer_drift --corner $(CORNER) --out build/signoff/slicer_drift_$(CORNER)
