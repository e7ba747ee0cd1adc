# PVT points that the locked corners leave out: ss at 0 C and ff at 100 C, each at 0.665 V and
# 0.735 V (scripts/pvt/pvt.toml, outside signoff/ so that CI never runs it; scripts/pvt.py).
# JOBS=N runs at a time (default 2 here; layout.mk's default of 1 is for wires-doubled),
# BENCHES=a,b a subset or other benches (default: scripts/pvt.py's BENCHES, every row's bench
# that a transistor corner bears on: lane, detector, detector_mismatch, slicer, ctle, model),
# PVT_TABLE the report, PVT_OUT the run folder.
PVT_JOBS = $(if $(filter file undefined,$(origin JOBS)),2,$(JOBS))
PVT_OUT ?= build/pvt
PVT_TABLE ?= docs/sweeps/pvt.txt

pvt: $(VENV_DONE) ## every row's bench at ss 0 C and ff 100 C, each at 0.665 and 0.735 V; writes docs/sweeps/pvt.txt, failures too (JOBS=N, default 2; BENCHES=a,b; not a gate)
	$(PY) scripts/pvt.py run --out $(PVT_OUT) $(if $(BENCHES),--benches $(BENCHES)) --jobs $(PVT_JOBS) --table $(PVT_TABLE) \
	  --command "make pvt JOBS=$(PVT_JOBS)$(if $(BENCHES), BENCHES=$(BENCHES))$(if $(filter-out docs/sweeps/pvt.txt,$(PVT_TABLE)), PVT_TABLE=$(PVT_TABLE))$(if $(filter-out build/pvt,$(PVT_OUT)), PVT_OUT=$(PVT_OUT))"

pvt-report: $(VENV_DONE) ## rewrite the PVT report (PVT_TABLE) from the last make pvt's run folder
	$(PY) scripts/pvt.py report --out $(PVT_OUT) --table $(PVT_TABLE)

.PHONY: pvt pvt-report
