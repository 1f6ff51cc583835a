CURVE_RUNS ?= build/signoff/bostra/spec
CURVE_NAMES ?=

.PHONY: curves

# datasheet curves in doc/ from the run folders of the last signoff run; signoff is not rerun here
curves: setup
	$(PYTHON) -m bostra.curves --runs $(CURVE_RUNS) --out doc $(CURVE_NAMES)
