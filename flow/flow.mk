# adapt through the stock OpenROAD flow, by hand, with the bench's figures

FLOW_RUN := build/flow/run

.PHONY: flow

flow:
	rm -rf $(FLOW_RUN)
	$(PYTHON) flow/bench.py $(FLOW_RUN)
