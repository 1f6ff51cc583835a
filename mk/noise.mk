NOISE_CHECK_RUN ?= build/signoff/bostra/spec/model/tt
NOISE_CHECK_DIR ?= build/noise_check

.PHONY: noise-check

# white trrandom noise at the largest contributors over 20 fixed seeds and one quiet run of the charge
# transient, three runs at a time, from a nominal model run of the last signoff run; too long for CI
noise-check: setup
	$(PYTHON) -m bostra.noise_check $(NOISE_CHECK_RUN) --out $(NOISE_CHECK_DIR)
