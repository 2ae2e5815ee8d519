# Drawn integrator: GDS, the kit's own LVS, and the picture for the datasheet

PYTHON ?= python3
PYTHON_EXE ?= python3
KLAYOUT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
INTEG_GDS := build/gds/integ.gds

.PHONY: layout lvs-kit layout-png

layout: $(INTEG_GDS)

$(INTEG_GDS): layout/integ.py layout/pcells.py cells/integ.spice cells/gm.spice
	$(PYTHON) layout/integ.py $@

