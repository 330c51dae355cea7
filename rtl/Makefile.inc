RTL_BUILD ?= build/rtl
IVERILOG  ?= iverilog
YOSYS     ?= yosys

.PHONY: rtl rtl-synth

rtl: $(RTL_BUILD)/edequa_selftest.vvp

$(RTL_BUILD)/edequa_selftest.vvp: rtl/edequa_selftest.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# SYNTHESIS CHECK
rtl-synth: $(RTL_BUILD)/edequa_selftest_synth.json

$(RTL_BUILD)/edequa_selftest_synth.json: rtl/edequa_selftest.sv
	@mkdir -p $(@D)
	$(YOSYS) -q -l $(RTL_BUILD)/edequa_selftest_synth.log \
	    -p "read_slang $<; synth -top edequa_selftest; check -assert; tee -q -o $(RTL_BUILD)/edequa_selftest_synth.stat stat; write_json $@"
