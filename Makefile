PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/rtl.mk
include mk/offsets.mk
include mk/layout.mk

.PHONY: all setup conversion test signoff clean

all: cosim layout

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# one 256-cycle conversion at 37 C on the typical corner, about an hour and a half of cpu
conversion: setup cosim layout
	signoff sim signoff/bostra.toml conv --corner tt

test: setup cosim
	$(PYTHON) -m pytest -q tests

signoff: setup cosim layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

include mk/crossings.mk
include mk/dummy.mk
include mk/curves.mk
include mk/linearity.mk
include mk/noise.mk
include mk/datasheet.mk
