# bisquarewake build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(BUILD)/layout/det_core.mag

.PHONY: all netlists layout plots test typical crossings range strong yield clean

all: netlists cosim layout

-include rtl/rtl.mk

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@

layout: $(LAYOUT)

# magic stops at its prompt after a script error, so stdin is closed and the log is read
$(BUILD)/layout/det_core.mag: layout/det_core.tcl
	@mkdir -p $(@D)
	LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout.log 2>&1
	@! grep -E '^Error' $(BUILD)/layout.log || { cat $(BUILD)/layout.log; exit 1; }
	@test -s $@

plots: doc/det_core_layout.png

doc/det_core_layout.png: $(LAYOUT) layout/plot.py
	python3 layout/plot.py $(BUILD)/layout/det_core.gds $@

include doc/plots.mk

# the whole receiver at typical, -55 dBm
typical: all
	signoff sim signoff/bisquarewake.toml receive --corner tt

# unit tests, then every configuration's sign-off; the pending list is printed either way
test: all
	python3 -m pytest -q tests
	status=0; \
	for config in signoff/det_core.toml signoff/bisquarewake.toml; do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# each block's shortest bench at the corner crossings, without mismatch and outside CI
# One signoff sim per bench and corner, two at a time, so that each run's CPU time is its own.
# The noise bench's breakdown names det_core's schematic devices, which the drawn core renumbers,
# so noise also runs on the schematic core.
CROSSINGS := ss_cold ff_hot_low_supply ss_cold_rc_low ss_hot_rc_low ff_cold_rc_high ff_hot_rc_high
CROSSING_BENCHES := trim tia noise bias comparator det_core tune

crossings: all
	rm -rf $(BUILD)/crossings
	{ for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner $$bench; done; done; \
	for corner in $(CROSSINGS); do echo noise_schematic $$corner noise --schematic; done; } | \
	xargs -L 1 -P 2 sh -c 'mkdir -p $(BUILD)/crossings/$$0 && \
	/usr/bin/time -f "cpu_s = %U user, %S system, %e elapsed" -o $(BUILD)/crossings/$$0/$$1.time \
	signoff sim benches/crossings.toml $$2 $$3 --corner $$1 --samples 0 -j 1 --out $(BUILD)/crossings/$$0/$$1 \
	> $(BUILD)/crossings/$$0/$$1.log 2>&1'; \
	status=$$?; \
	for run in $(BUILD)/crossings/*/*.log; do cat $$run $${run%.log}.time; done; \
	exit $$status

# the trim bench on 30 dies at ff, -20 C, outside CI, counting the dies out of the DAC range
# signoff sim exits 1 when any die misses a row, so the count reads the logs itself. A die whose READY
# stayed low is out of range; a die that left no reading of READY fails the count.
RANGE_CORNER ?= ff_cold
RANGE_SAMPLES ?= 30

range: all
	-/usr/bin/time -f "cpu_s = %U user, %S system, %e elapsed" -o $(BUILD)/range.time \
	signoff sim signoff/bisquarewake.toml trim --corner $(RANGE_CORNER) --samples $(RANGE_SAMPLES) -j 4 \
	--out $(BUILD)/range > $(BUILD)/range.log 2>&1
	@cat $(BUILD)/range.time
	@cd $(BUILD)/range/spec/trim && \
	for sample in $$(seq 1 $(RANGE_SAMPLES)); do \
	log=$(RANGE_CORNER)_sample_$$sample/command.log; \
	code=$$(sed -n 's/^no_input_trip_code = //p' $$log 2>/dev/null); \
	ready=$$(sed -n 's/^ready = //p' $$log 2>/dev/null); \
	echo "sample $$sample no_input_trip_code $${code:-none} ready $${ready:-none}"; \
	done | tee ../../../range_dies.txt; \
	total=$$(grep -c "ready [01]$$" ../../../range_dies.txt); \
	dead=$$(grep -c "ready 0$$" ../../../range_dies.txt); \
	echo "$(RANGE_CORNER): $$dead of $$total dies out of range, $(RANGE_SAMPLES) drawn"; \
	test $$total -eq $(RANGE_SAMPLES)

# the receive pattern at the upper end of the input range, every corner, outside CI
# signoff sim exits 1 when any run misses a row, so the table reads the logs itself. A run that left no
# bits_correct fails the target.
STRONG_DBM ?= -40,-30,-20
STRONG_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot
STRONG_JOBS ?= 4

strong: all
	-/usr/bin/time -f "cpu_s = %U user, %S system, %e elapsed" -o $(BUILD)/strong.time \
	signoff sim signoff/bisquarewake.toml receive --corner $(STRONG_CORNERS) --at prf_dbm=$(STRONG_DBM) -j $(STRONG_JOBS) \
	--out $(BUILD)/strong > $(BUILD)/strong.log 2>&1
	@cat $(BUILD)/strong.time
	@cd $(BUILD)/strong/spec/receive && \
	for run in */; do \
	log=$${run}run.log; \
	bits=$$(sed -n 's/^bits_correct *= *\([^ ]*\).*/\1/p' $$log); \
	gates=$$(for bit in 0 1 2 3 4 5; do sed -n "s/^gate_bit$${bit}_uv *= *\([^ ]*\).*/\1/p" $$log; done | tr '\n' ' '); \
	echo "$${run%/} bits_correct $${bits:-none} gate_minus_vb_uv $${gates}"; \
	done | tee ../../../strong_runs.txt; \
	! grep -q "bits_correct none" ../../../strong_runs.txt

# the model over dies drawn from the trim rows' spread, outside CI
# The trim dies come from the last sign-off run, so `make test` (or a signoff run) must come first.
TRIM_RUNS ?= $(BUILD)/signoff/bisquarewake
YIELD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

# signoff sim exits 1 on a missed row as well as on a failed run, so its status is left to the sweep, which
# fails on any corner whose run left no complete log
yield: all
	-signoff sim signoff/bisquarewake.toml model --corner $(YIELD_CORNERS) -j 2 --out $(BUILD)/yield/model
	python3 model/yield_sweep.py $(BUILD)/yield/model $(TRIM_RUNS)

clean:
	rm -rf $(BUILD)
