DUMMY_DIR := build/dummy_sweep
DUMMY_CORNER ?= ff_hot

.PHONY: dummy-sweep

# supply shift with the wire load of DTOP from 40 to 120 fF, from one nominal model run at the corner
dummy-sweep: setup cosim layout
	signoff sim signoff/bostra.toml model --corner $(DUMMY_CORNER) --samples 0 -j 1 --out $(DUMMY_DIR)
	$(PYTHON) -m bostra.dummy_sweep $(DUMMY_DIR)/spec/model/$(DUMMY_CORNER)
