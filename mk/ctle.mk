# CTLE targets (included by the Makefile).

ctle-budget: ## CTLE outer levels against the DAC's reach, tt ss ff in turn (bench ctle_budget, 2 CPU min a corner)
	for c in tt ss ff; do signoff sim $(CONFIG) ctle_budget --corner $$c --out build/ctle_budget/$$c || exit 1; done
	for c in tt ss ff; do cat build/ctle_budget/$$c/spec/ctle_budget/$$c/ctle_budget_$$c.md; echo; done

.PHONY: ctle-budget
