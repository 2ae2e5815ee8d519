# Logic: co-simulation image for the loop deck, and lint of the product RTL

RTL_PRODUCT := rtl/adapt_search.sv rtl/adapt.sv
RTL_BENCH := $(RTL_PRODUCT) rtl/loop_bench.sv

.PHONY: rtl rtl-lint logic

rtl: build/rtl/loop_bench.vvp

build/rtl/loop_bench.vvp: $(RTL_BENCH)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s loop_bench -o $@ $(RTL_BENCH)

# latches fail the select, so synth must leave none
rtl-lint: $(RTL_PRODUCT)
	@mkdir -p build/rtl
	verilator --lint-only -Wall --top-module adapt $(RTL_PRODUCT)
	yosys -q -l build/rtl/yosys.log -p "read_slang $(RTL_PRODUCT) --top adapt; synth -top adapt; check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; stat"

# the logic's own bench and reset test (benches/logic.py), through sign-off
logic:
	$(SIGNOFF) sim $(CONFIG) logic
