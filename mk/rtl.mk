COSIM_DIR := build/cosim
COSIM_VVP := $(COSIM_DIR)/bostra_ctrl_cosim.vvp
COSIM_SOURCES := benches/cosim/bostra_ctrl_cosim.sv rtl/bostra_ctrl.sv

.PHONY: cosim
cosim: $(COSIM_VVP)

# the wrapper goes first so that its timescale covers the rtl
$(COSIM_VVP): $(COSIM_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -s bostra_ctrl_cosim -o $@ $(COSIM_SOURCES)

# logic bench and reset test, the same run as the logic command bench
.PHONY: logic
logic:
	$(PYTHON) -m bostra.logic --dir build/logic
