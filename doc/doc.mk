# Datasheet: doc/datasheet.rst and doc/datasheet/*.png from the sign-off run in build/signoff

PYTHON ?= python3
DATASHEET_RUN ?= $(error name the run, for example make datasheet DATASHEET_RUN="CI of 9263178, 2026-12-21")
DATASHEET_FLAGS ?=

.PHONY: datasheet

# DATASHEET_FLAGS=--allow-missing prints a note in place of a plot whose input
# the run did not write (the model bench's records, for one).
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff --run "$(DATASHEET_RUN)" $(DATASHEET_FLAGS)
