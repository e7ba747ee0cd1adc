# The SystemVerilog logic (rtl/): lint, synthesis check, reset test (Icarus), logic bench (Verilator + model).
LOGIC_RTL := $(sort $(wildcard rtl/*.sv))

logic-lint: ## lint rtl/ (Verilator -Wall) and synthesise it in Yosys (read_slang); fail on a warning or a latch
	verilator --lint-only -Wall --top-module notar_core $(LOGIC_RTL)
	@mkdir -p build/logic
	yosys -q -l build/logic/yosys_synth.log -p "read_slang $(LOGIC_RTL) --top notar_core; synth -top notar_core; \
	  select -assert-none t:\$$dlatch* t:\$$_DLATCH_* t:\$$sr t:\$$_SR_*; tee -o build/logic/yosys_stat.txt stat"
	@grep -E 'cells$$|Number of cells' build/logic/yosys_stat.txt | head -n 1

reset: ## reset test of notar_core in Icarus (build/logic/reset): unknown output bits after reset
	SIGNOFF_DIR=build/logic/reset $(PY) benches/reset/run.py

logic: ## logic bench in Verilator around the C++ model through DPI (build/logic/run); trace plot
	SIGNOFF_DIR=build/logic/run $(PY) benches/logic/run.py

logic-plot: ## copy the last make logic's training plot to docs/plots/
	cp build/logic/run/training_codes_vs_time.png $(PLOTS)/training_codes_vs_time.png

.PHONY: logic-lint reset logic logic-plot
