LINEARITY_DIR := build/linearity

.PHONY: linearity

# the model over 0 to 70 C at every corner, without mismatch; too long for CI
linearity: setup cosim layout
	rm -rf $(LINEARITY_DIR)
	BOSTRA_TEMPERATURES=0:70:10 signoff sim signoff/bostra.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(LINEARITY_DIR)
	$(PYTHON) -m bostra.linearity $(LINEARITY_DIR)/spec/model "make linearity" > doc/linearity.rst
