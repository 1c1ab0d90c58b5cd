# datasheet plots from the last sign-off run
# The receive and loop-gain plots rerun their sign-off decks with waveforms written (about 15 CPU-minutes in all),
# so each plot has its own rule and is redrawn only when its inputs change.
SIGNOFF_RUN ?= $(BUILD)/signoff/bisquarewake
PLOT_SOURCES := doc/plots.py benches/model_bench.py model/receiver.py benches/trim.py benches/spice_files.py \
	$(SIGNOFF_RUN)/spec/values.csv

plots: doc/ber.png doc/trip_codes.png doc/receive_tt.png doc/loop_gain.png

$(SIGNOFF_RUN)/spec/values.csv:
	@echo "no sign-off run in $(SIGNOFF_RUN); run signoff run signoff/bisquarewake.toml first" >&2; exit 1

doc/ber.png: $(PLOT_SOURCES) rtl/sar_sequencer.sv benches/board.spice $(wildcard $(SIGNOFF_RUN)/spec/model/*/*.log)
	python3 doc/plots.py $(SIGNOFF_RUN) --only ber

doc/trip_codes.png: $(PLOT_SOURCES) $(wildcard $(SIGNOFF_RUN)/spec/trim/*_sample_*/command.log)
	python3 doc/plots.py $(SIGNOFF_RUN) --only trip_codes

doc/receive_tt.png: $(PLOT_SOURCES) $(wildcard $(SIGNOFF_RUN)/spec/receive/tt_*/run.*)
	python3 doc/plots.py $(SIGNOFF_RUN) --only receive_tt

doc/loop_gain.png: $(PLOT_SOURCES) $(wildcard $(SIGNOFF_RUN)/spec/tia/tt/run.* $(SIGNOFF_RUN)/spec/bias/tt/*)
	python3 doc/plots.py $(SIGNOFF_RUN) --only loop_gain
