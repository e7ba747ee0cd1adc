# Layout step: on ASAP7 nothing analog is drawn; every local net's wire load (cwire) is checked
# (make test runs tests/test_wire_loads.py) and doubled by make wires-doubled.
JOBS ?= 1
NOMINAL ?=
WIRES_OUT ?= build/wires_doubled
WIRES_BENCHES ?= lane,detector,slicer,ctle
WIRES_CORNERS ?= tt,ss,ff
WIRES_ATTRIBUTION ?= ctle,slicer_dc,demux8,det_blocks
WIRES_ATTRIBUTION_CORNERS ?= ss

wire-loads: $(VENV_DONE) ## check that every local net of every block in circuits/ carries a wire load to {cwire}
	$(PY) -m notar.wire_loads circuits

wires-doubled: $(VENV_DONE) ## every transistor row's bench at tt ss ff with cwire 0.3 fF, block attribution at ss; writes docs/sweeps/wires_doubled.txt and the datasheet section (JOBS=N, NOMINAL=build/signoff/notar/report.json, or NOMINAL=later and the report from a sign-off run after)
	$(PY) scripts/wires_doubled.py run --out $(WIRES_OUT) --benches $(WIRES_BENCHES) --corners $(WIRES_CORNERS) \
	  --jobs $(JOBS) --attribution $(WIRES_ATTRIBUTION) --attribution-corners $(WIRES_ATTRIBUTION_CORNERS) \
	  $(if $(NOMINAL),--nominal $(NOMINAL))
	$(if $(filter later,$(NOMINAL)),@echo "wires_doubled: now make wires-doubled-report REPORT_NOMINAL=<report.json of a whole sign-off run>",$(MAKE) --no-print-directory wires-doubled-report)

wires-doubled-report: $(VENV_DONE) ## rewrite docs/sweeps/wires_doubled.txt and the datasheet section from the last make wires-doubled (REPORT_NOMINAL=report.json for a run made with NOMINAL=later)
	$(PY) scripts/wires_doubled.py report --out $(WIRES_OUT) $(if $(REPORT_NOMINAL),--nominal $(REPORT_NOMINAL))

.PHONY: wire-loads wires-doubled wires-doubled-report
