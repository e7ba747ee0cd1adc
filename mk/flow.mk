# The logic's layout: rtl/ through the stock OpenROAD flow for ASAP7 (flow/), and its picture.
flow: $(VENV_DONE) ## the stock OpenROAD flow on rtl/ (build/flow): routed layout, violations, slack at slow and fast, layout picture
	SIGNOFF_DIR=build/flow $(PY) flow/run.py

flow-plot: ## copy the last make flow's layout picture to docs/plots/
	cp build/flow/logic_layout.png $(PLOTS)/logic_layout.png

.PHONY: flow flow-plot
