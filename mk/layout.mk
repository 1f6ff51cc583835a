PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/layout/bostra_array.gds

.PHONY: layout
layout: $(LAYOUT_GDS)

# magic keeps going after a tcl error, so the old gds goes first and a missing one fails
$(LAYOUT_GDS): layout/bostra_array.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bostra_array.tcl </dev/null
	@test -s $@

.PHONY: layout-png
layout-png: $(LAYOUT_GDS)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bostra_array_png.py
