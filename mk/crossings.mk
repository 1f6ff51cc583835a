CROSSING_CONFIG := crossings/crossings.toml
CROSSING_DIR := build/crossings
CROSSINGS := ss_wcs_1v3_0c ff_bcs_1v1_70c ss_bcs_1v1_0c ff_wcs_1v1_70c
CROSSING_BENCHES ?= startup bias_loop ota_loop comparator clkgen core array clip model
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),$(CROSSING_DIR)/$(bench).$(corner).log))

.PHONY: crossings crossing-runs

# every bench once at each crossing, two runs at a time, then the table in doc/crossings.rst
crossings: setup cosim
	$(MAKE) -j 2 crossing-runs
	$(PYTHON) -m bostra.crossings $(CROSSING_DIR) > $(CROSSING_DIR)/crossings.rst
	cp $(CROSSING_DIR)/crossings.rst doc/crossings.rst

crossing-runs: $(CROSSING_LOGS)

# signoff takes no single sample, so the array row runs the two that it allows, and the model runs its
# nominal run alone, which holds the supply shift. a failed run stays in its log and in the table
$(CROSSING_DIR)/%.log: FORCE
	@mkdir -p $(@D)
	@bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	command="signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner -j 1 --out $(CROSSING_DIR)/$$bench.$$corner"; \
	if [ $$bench = array ]; then command="$$command --samples 2"; fi; \
	if [ $$bench = model ]; then command="$$command --samples 0"; fi; \
	echo "$$command" > $@; \
	$$command >> $@ 2>&1; echo "exit $$?" >> $@

.PHONY: FORCE
FORCE:
