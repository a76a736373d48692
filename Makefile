# ==============================================================================
# Makefile   build, figures and checks of the hackle-sieve channel
# ==============================================================================

BUILD      := build
VENV       := .venv
RTL        := rtl/fa_table_pkg.sv rtl/fa_sequencer.sv
IVERILOG   := iverilog -g2012
PYTHON     := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
SWEEP_LABEL ?= make sweep on commit $(shell git rev-parse --short HEAD 2>/dev/null)
export PYTHON_EXE
BENCHES    := tones passband offset linearity power stability startup noise weights integrator bias sample_hold drivers model
WEIGHTS_RUN := $(BUILD)/plot_weights
OFFSET_RUN  := $(BUILD)/plot_offset
WEIGHTS_SIM := signoff sim signoff/channel.toml weights --corner tt,ss_cold,ff_hot --samples 5 --out $(WEIGHTS_RUN)
OFFSET_SIM  := signoff sim signoff/channel.toml offset --corner tt,ss_cold --samples 20 --out $(OFFSET_RUN)

# Bench post commands call python3 from PATH, so the project's environment
# goes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build venv table rtl gds reset-test sequencer-test unit flow signoff pending test times mismatch sweep step-response common-mode crossing-check plot-runs plots clean

# ------------------------------------------------------------------------------
# Whole channel at the typical corner
# ------------------------------------------------------------------------------

all: build
	signoff sim signoff/channel.toml $(BENCHES) --corner tt --samples 0
	@$(MAKE) -s reset-test sequencer-test
	@$(MAKE) -s pending

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	@touch $@

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------

build: venv table rtl gds

# The committed table package and tone list must be the script's own output.
table: venv
	$(PYTHON) tools/fa_table.py --check

rtl: $(BUILD)/rtl/fa_sequencer_cosim.vvp

$(BUILD)/rtl/fa_sequencer_cosim.vvp: $(RTL) rtl/fa_sequencer_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

# The layout is drawn by its script and never committed.
gds: $(BUILD)/gds/fa_dac.gds

$(BUILD)/gds/fa_dac.gds: layout/fa_dac.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/fa_dac.py --output $@

# ------------------------------------------------------------------------------
# Own tests
# ------------------------------------------------------------------------------

reset-test: $(BUILD)/tb/fa_sequencer_reset_tb.vvp
	vvp -n $<

$(BUILD)/tb/fa_sequencer_reset_tb.vvp: $(RTL) tb/fa_sequencer_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

sequencer-test: $(BUILD)/tb/fa_sequencer_tb.vvp
	vvp -n $< +params=tests/cases/model_parameters_tt.txt

$(BUILD)/tb/fa_sequencer_tb.vvp: $(RTL) model/fa_channel_model.sv tb/fa_sequencer_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

unit: venv
	$(PYTHON) -m pytest tests -q

# ------------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------

flow:
	bash tools/fa_flow.sh

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The run's wall time and each bench's simulation time close the output.
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test:
	@mkdir -p $(BUILD) && date +%s > $(BUILD)/test_started
	@$(MAKE) --no-print-directory build unit signoff pending
	@$(MAKE) --no-print-directory times

times: venv
	@test -f $(BUILD)/test_started || { echo "times: make test writes $(BUILD)/test_started" >&2; exit 1; }
	@elapsed=$$(( $$(date +%s) - $$(cat $(BUILD)/test_started) )); \
	  echo "make test: $$((elapsed / 60)) min $$((elapsed % 60)) s wall time"
	@echo "Simulation time of each bench (tools/fa_times.py):"
	@$(PYTHON) tools/fa_times.py $(patsubst signoff/%.toml,$(BUILD)/signoff/%,$(CONFIGS))

# ------------------------------------------------------------------------------
# Plots for the documents
# ------------------------------------------------------------------------------

# The weight and offset plots read the run folders that plot-runs leaves,
# build/plot_weights and build/plot_offset, and name their command.
plots: venv gds
	$(PYTHON_EXE) layout/fa_dac_png.py --gds $(BUILD)/gds/fa_dac.gds --output doc/fa_dac_layout.png
	$(PYTHON) tools/fa_plot_weights.py $(WEIGHTS_RUN) doc/fa_weights.png --command "$(WEIGHTS_SIM)"
	$(PYTHON) tools/fa_plot_offset.py $(OFFSET_RUN) doc/fa_offset.png --command "$(OFFSET_SIM)"

# ------------------------------------------------------------------------------
# Longer runs, outside CI
# ------------------------------------------------------------------------------

# Rejection and bit weights at ss_cold over 30 fixed-seed mismatch samples.
# The spread is printed whether or not every sample meets its row.
mismatch: build
	-signoff sim signoff/channel.toml tones weights --corner ss_cold --samples 30 --out $(BUILD)/mismatch
	$(PYTHON) tools/fa_spread.py $(BUILD)/mismatch/spec/values.csv rejection=min bit_weights=max weight_recovery=max

# Model and transistors over the 81 stopband tones at each corner without
# mismatch: the model bench, then the ten runs of the transistor sweep. The
# tables and the transistor figures that the table script picks record C's
# tones from are written, misses too; run the table script after it.
SWEEP_SETS := 0,1,2,3,4,5,6,7,8,9
sweep: build
	-signoff sim signoff/channel.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(BUILD)/sweep_model
	-signoff sim signoff/channel.toml sweep --corner tt,ss_cold,ff_hot --samples 0 --at sweep_set=$(SWEEP_SETS) -j 8 --out $(BUILD)/sweep_transistors
	$(PYTHON) tools/fa_sweep.py --model $(BUILD)/sweep_model --transistors $(BUILD)/sweep_transistors --label "$(SWEEP_LABEL)" --datasheet doc/datasheet.md --plot doc/model_response.png --picks benches/sweep_transistors.txt

# Step response at each code edge of the window, at tt and ss_cold.
step-response: build
	signoff sim signoff/channel.toml step --corner tt,ss_cold --samples 0 -j 2 --out $(BUILD)/step

# Tones at tt with the source common mode 50 mV above and below vcm. Only
# these runs set source_cm, which the harness adds to both source legs.
common-mode: build
	signoff sim signoff/channel.toml tones --corner tt --samples 0 --at source_cm=0.05,-0.05 -j 2 --out $(BUILD)/common-mode
	@grep -H "rejection_db\|gain_db\|offset_mv" $(BUILD)/common-mode/spec/tones/*/post.log

# The merged crossing run against the five benches that it stands in for, at
# a slow cold and a fast hot crossing, side by side on three cores. A missed
# row still leaves runs to compare, so make goes on past it.
CROSSING_CHECK := ss_cold_fast_passives,ff_hot_slow_passives
crossing-check: build
	-signoff sim signoff/crossings.toml startup offset sample_hold bias drivers crossing --corner $(CROSSING_CHECK) --samples 0 -j 3 --out $(BUILD)/crossing_check
	$(PYTHON) tools/fa_crossing.py $(BUILD)/crossing_check/spec

# Run folders of the weight and offset plots. A missed row still leaves a
# folder to plot, so make goes on past it.
plot-runs: build
	-$(WEIGHTS_SIM) -j 2
	-$(OFFSET_SIM) -j 2

clean:
	rm -rf $(BUILD)
