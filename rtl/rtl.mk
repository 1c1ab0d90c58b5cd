# sequencer synthesis check, d_cosim models and logic bench
RTL_SOURCES := rtl/clock_gate.sv rtl/sar_sequencer.sv
COSIM := $(BUILD)/cosim
COSIM_MODELS := $(COSIM)/sar_cosim.so $(COSIM)/trim_cosim.so

.PHONY: rtl cosim cosim-smoke logic

# lint and generic synthesis
rtl: $(BUILD)/rtl/sar_sequencer.stat

$(BUILD)/rtl/sar_sequencer.stat: $(RTL_SOURCES)
	@mkdir -p $(@D)
	verilator --lint-only -Wall --top-module sar_sequencer $(RTL_SOURCES)
	TMPDIR=/tmp yosys -q -l $(@D)/yosys.log -p 'read_slang $(RTL_SOURCES); synth -top sar_sequencer; tee -q -o $@ stat'
	@grep -E '^ +[0-9]+ +cells$$' $@

# verilator models for d_cosim
cosim: $(COSIM_MODELS)

# d_cosim opens every model with RTLD_GLOBAL and vlnggen names every model
# class Vlng, so two models in one ngspice run would call each other's code.
# Each model is therefore built with hidden symbols and exports Cosim_setup only.
$(COSIM)/export.h:
	@mkdir -p $(@D)
	printf '%s\n' '#pragma once' '#ifdef __cplusplus' 'extern "C"' '#endif' \
	    '__attribute__((visibility("default"))) void Cosim_setup(struct co_info *pinfo);' > $@

# the trim model wraps the receive model and adds only the forcing
COSIM_WRAPPED_trim_cosim := benches/cosim/sar_cosim.sv
$(COSIM)/trim_cosim.so: $(COSIM_WRAPPED_trim_cosim)

# vlnggen names the model after the first .v file on its command line
$(COSIM)/%.so: benches/cosim/%.sv $(RTL_SOURCES) $(COSIM)/export.h
	rm -rf $@ $(COSIM)/$*_obj_dir
	cp $< $(COSIM)/$*.v
	cd $(COSIM) && ngspice vlnggen -- --CFLAGS -fvisibility=hidden --CFLAGS -include$(abspath $(COSIM)/export.h) \
	    --top-module $* $*.v $(abspath $(COSIM_WRAPPED_$*) $(RTL_SOURCES)) < /dev/null > $*.log 2>&1 || { cat $*.log; exit 1; }
	@test -s $@ || { cat $(COSIM)/$*.log; echo "vlnggen built no $@"; exit 1; }

# a missing model only warns in ngspice, so the deck checks its own results
cosim-smoke: $(COSIM_MODELS)
	ngspice -b tests/cases/cosim_smoke.sp > $(COSIM)/smoke.log 2>&1 || { cat $(COSIM)/smoke.log; exit 1; }
	@grep -E ' = |smoke' $(COSIM)/smoke.log
	@grep -q '^cosim smoke passed' $(COSIM)/smoke.log

# self-checking bench and reset test
logic:
	python3 benches/logic.py --strict

# stock OpenROAD flow on sky130hd, in build/flow
.PHONY: flow
flow:
	python3 benches/flow.py --strict
