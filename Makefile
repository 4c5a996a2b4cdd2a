# Build and test of the series-capacitor SAR ADC
SIGNOFF ?= signoff
PYTHON ?= python3

.PHONY: all sweep test unit signoff clean
all: cosim-vvp sequencer-spice

# typical-corner conversion of eight DC levels and one test-mode conversion, in transistors
sweep: cosim-vvp
	$(SIGNOFF) sim signoff/adc.toml dclevels --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

include $(wildcard mk/*.mk)
