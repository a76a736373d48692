# ==============================================================================
# Makefile   build, figures and checks of the hackle-sieve channel
# ==============================================================================

BUILD    := build
RTL      := rtl/fa_table_pkg.sv rtl/fa_sequencer.sv
IVERILOG := iverilog -g2012
PYTHON   ?= python3
BENCHES  := tones passband offset linearity power stability startup noise weights integrator drivers sequencer

.PHONY: all build table rtl reset-test unit signoff pending test clean

# ------------------------------------------------------------------------------
# Whole channel at the typical corner
# ------------------------------------------------------------------------------

all: build
	signoff sim signoff/channel.toml $(BENCHES) --corner tt --samples 0

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------

build: table rtl

# The committed table package and tone list must be the script's own output.
table:
	$(PYTHON) tools/fa_table.py --check

rtl: $(BUILD)/rtl/fa_sequencer_cosim.vvp

$(BUILD)/rtl/fa_sequencer_cosim.vvp: $(RTL) rtl/fa_sequencer_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

# ------------------------------------------------------------------------------
# Own tests
# ------------------------------------------------------------------------------

reset-test: $(BUILD)/tb/fa_sequencer_reset_tb.vvp
	vvp -n $<

$(BUILD)/tb/fa_sequencer_reset_tb.vvp: $(RTL) tb/fa_sequencer_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

unit:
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

clean:
	rm -rf $(BUILD)
