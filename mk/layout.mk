LAYOUT_GDS := build/layout/asadel_integ1.gds
LAYOUT_PNG := doc/asadel_integ1_layout.png
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PROPERTIES := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# magic leaves with status 0 after a script error, so the rule checks for the GDS
$(LAYOUT_GDS): layout/asadel_integ1.tcl
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/asadel_integ1.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -f $@ || { tail -n 20 build/layout/magic.log; echo "magic did not write $@"; false; }

layout-png: $(LAYOUT_GDS)
	$(PYTHON_KLAYOUT) layout/render.py $(LAYOUT_GDS) $(KLAYOUT_PROPERTIES) $(LAYOUT_PNG) 800

# the converter's configuration simulates the extracted first integrator
all signoff: layout
