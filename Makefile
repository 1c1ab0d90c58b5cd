# bisquarewake build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists test typical clean

all: netlists cosim

-include rtl/rtl.mk

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@

# the whole receiver at typical, -55 dBm
typical: all
	signoff sim signoff/bisquarewake.toml receive --corner tt

# unit tests, then the whole sign-off; the pending list is printed either way
test: all
	python3 -m pytest -q tests
	signoff run signoff/bisquarewake.toml; status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
