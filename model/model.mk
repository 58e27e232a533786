# ==============================================================================
# model.mk : logic bench on the real-number model
# ==============================================================================

LOGIC_DIR ?= build/logic

.PHONY: logic logic_sets logic-build

# The bench binary that every training run uses
logic-build:
	$(PYTHON) -m arox.logic --build

# Every bench case, the reset test in Icarus and the summary figures
logic:
	$(PYTHON) -m arox.logic --folder $(LOGIC_DIR)

# Parameter sets of the logic bench, committed in tests/cases
logic_sets:
	$(PYTHON) -m arox.modelparams --cases tests/cases
