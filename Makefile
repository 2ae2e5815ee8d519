# Riofil build, benches and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/riofil.toml
STIM := build/stim/prbs7.inc

.PHONY: all build stim sizing test signoff check loop study model-sweep crossings pending clean

all: build

build: stim rtl layout

stim: $(STIM)

$(STIM): riofil/prbs.py
	$(PYTHON) -m riofil.prbs $@ --bits 1500

include rtl/build.mk
include layout/layout.mk
include doc/doc.mk
include flow/flow.mk

# gm/ID tables, then the sizes that the cells carry
sizing:
	@mkdir -p build/sizing
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/
	cd build/sizing && PDK=ihp-sg13g2 ngspice -b -D outdir=. ../../sizing/gmid.sp > gmid.log
	$(PYTHON) sizing/size.py build/sizing

# closed loop at the typical corner: acquisition and delay, then both restarts
loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0

# the park study's tables, kept in doc/ with the line that names their generator
study:
	@mkdir -p build/study
	{ echo "Behavioural study of the park rule (model), written by 'python3 model/study.py --rtl --jobs 4' (make study)."; \
	  echo; $(PYTHON) model/study.py --rtl --jobs 4 --folder build/study; } > doc/park_study.txt

# the loop model's long sweeps on the model bench's parameters from the last
# sign-off run, outside CI
MODEL_RUNS ?= build/signoff/riofil/spec/model
model-sweep:
	{ echo "Long sweeps of the loop model (model), written by 'python3 model/long_sweep.py $(MODEL_RUNS)' (make model-sweep)."; \
	  echo; $(PYTHON) model/long_sweep.py $(MODEL_RUNS); } > build/model_sweep.txt
	mv build/model_sweep.txt doc/model_sweep.txt

# the specification's crossings of its ranges, outside CI
crossings: build
	$(SIGNOFF) run crossings/crossings.toml

test:
	$(PYTHON) -m pytest -q

# every configuration in signoff/, each to its own verdict
# The configurations run side by side, so the drawn integrator's short run
# fills cores that the long loop runs leave idle at the end. Each log is
# printed whole once both have finished.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build
	@mkdir -p build/logs; pids=""; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; exit $$status

# the project's test command: unit tests, then sign-off, whole
check: build test signoff

pending:
	@cat signoff/pending

clean:
	rm -rf build
