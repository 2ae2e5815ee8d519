# Drawn integrator: GDS, the kit's own LVS, and the picture for the datasheet

PYTHON ?= python3
PYTHON_EXE ?= python3
KLAYOUT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
INTEG_GDS := build/gds/integ.gds

.PHONY: layout lvs-kit layout-png

layout: $(INTEG_GDS)

# One build at a time on the machine, under a lock in the temporary folder.
# The kit's PCell library writes its preprocessed modules there under fixed
# names (via_stack_code_pre.py and others) and deletes them after import, so
# two builds at once, from any two clones, crash.
$(INTEG_GDS): layout/integ.py layout/pcells.py cells/integ.spice cells/gm.spice
	flock "$${TMPDIR:-/tmp}/sg13g2_pycell_lib.lock" $(PYTHON) layout/integ.py $@

# The kit's own KLayout LVS, run by hand next to signoff's Magic and netgen.
# Its netlist reader knows devices by their SPICE letter, so the X lines of
# the kit's subcircuit models are renamed to M, R and C first.
lvs-kit: $(INTEG_GDS)
	rm -rf build/lvs_kit && mkdir -p build/lvs_kit
	cat cells/integ.spice cells/gm.spice | sed -E 's/^x([mrc])/\1/' > build/lvs_kit/integ.cdl
	$(PYTHON_EXE) $(KLAYOUT_LVS) --layout=$(INTEG_GDS) --netlist=build/lvs_kit/integ.cdl \
	  --topcell=integ --run_dir=build/lvs_kit > build/lvs_kit/lvs.log 2>&1; \
	  status=$$?; tail -n 12 build/lvs_kit/lvs.log; exit $$status

# picture for the datasheet, committed in doc/
layout-png: $(INTEG_GDS)
	$(PYTHON_EXE) layout/integ_png.py $(INTEG_GDS) doc/integ_layout.png
