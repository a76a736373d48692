# ==============================================================================
# Makefile   build, figures and checks of the hackle-sieve channel
# ==============================================================================

BUILD      := build
VENV       := .venv
RTL        := rtl/fa_table_pkg.sv rtl/fa_sequencer.sv
IVERILOG   := iverilog -g2012
PYTHON     := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
BENCHES    := tones passband offset linearity power stability startup noise weights integrator bias sample_hold drivers

# Bench post commands call python3 from PATH, so the project's environment
# goes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build venv table rtl gds reset-test unit signoff pending test mismatch plots clean

# ------------------------------------------------------------------------------
# Whole channel at the typical corner
# ------------------------------------------------------------------------------

all: build
	signoff sim signoff/channel.toml $(BENCHES) --corner tt --samples 0
	@$(MAKE) -s reset-test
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

unit: venv
	$(PYTHON) -m pytest tests -q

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

test: build unit signoff pending

# ------------------------------------------------------------------------------
# Plots for the documents
# ------------------------------------------------------------------------------

plots: gds
	$(PYTHON_EXE) layout/fa_dac_png.py --gds $(BUILD)/gds/fa_dac.gds --output doc/fa_dac_layout.png

# ------------------------------------------------------------------------------
# Longer runs, outside CI
# ------------------------------------------------------------------------------

# Rejection and bit weights at ss_cold over 30 fixed-seed mismatch samples.
# The spread is printed whether or not every sample meets its row.
mismatch: build
	-signoff sim signoff/channel.toml tones weights --corner ss_cold --samples 30 --out $(BUILD)/mismatch
	$(PYTHON) tools/fa_spread.py $(BUILD)/mismatch/spec/values.csv rejection=min bit_weights=max weight_recovery=max

clean:
	rm -rf $(BUILD)
