# Build and test of the series-capacitor SAR ADC
SIGNOFF ?= signoff
PYTHON ?= python3

.PHONY: all sweep test unit signoff clean
all: cosim-vvp sequencer-spice

# the dclevels bench at the typical corner (DC levels, strobe settling, test-mode code), in transistors
sweep: cosim-vvp
	$(SIGNOFF) sim signoff/adc.toml dclevels --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# The CPU monitor only reads /proc beside the sign-off runs, and its table goes to README.
signoff: all
	@mkdir -p build/cpu
	@$(PYTHON) scripts/cpu_monitor.py build/cpu/runs.tsv & monitor=$$!; \
	status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || { status=1; break; }; \
	done; \
	kill $$monitor; wait $$monitor; \
	$(PYTHON) scripts/cpu_monitor.py --report build/cpu/runs.tsv || status=1; \
	exit $$status

test: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

include $(wildcard mk/*.mk)
