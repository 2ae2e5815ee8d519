# Riofil build, benches and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/riofil.toml
STIM := build/stim/prbs7.inc

.PHONY: all build stim sizing test signoff check loop study pending clean

all: build

build: stim rtl

stim: $(STIM)

$(STIM): riofil/prbs.py
	$(PYTHON) -m riofil.prbs $@ --bits 1500

include rtl/build.mk

sizing:
	$(MAKE) -C sizing

# closed loop at the typical corner: acquisition and delay, then both restarts
loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0

study:
	$(PYTHON) model/study.py

test:
	$(PYTHON) -m pytest -q

signoff: build
	$(SIGNOFF) run $(CONFIG)

# the project's test command: unit tests, then sign-off, whole
check: build test signoff

pending:
	@cat signoff/pending

clean:
	rm -rf build
