# Sequencer: logic bench, d_cosim build and smoke test, kit standard-cell netlist

SEQUENCER_RTL := rtl/sar_logic.sv
SEQUENCER_BUILD := build/sar_logic
SEQUENCER_LIBERTY ?= /opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQUENCER_CELLS_SPICE ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: logic-bench cosim-vvp cosim-smoke sequencer-spice

logic-bench:
	@bash tests/logic/run.sh

cosim-vvp: $(SEQUENCER_BUILD)/sar_logic.vvp

$(SEQUENCER_BUILD)/sar_logic.vvp: $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s sar_logic $(SEQUENCER_RTL)

# The smoke deck includes a copy of the wrapper with $ROOT filled in, as the sign-off tool does.
cosim-smoke: cosim-vvp
	sed 's|\$$ROOT|$(CURDIR)|g' netlist/sar_logic_cosim.spice > $(SEQUENCER_BUILD)/sar_logic_cosim.spice
	ngspice -b tests/cases/cosim_smoke.sp > $(SEQUENCER_BUILD)/cosim_smoke.log 2>&1 || { tail -20 $(SEQUENCER_BUILD)/cosim_smoke.log; exit 1; }
	grep -E '^[a-z0-9_]+ = ' $(SEQUENCER_BUILD)/cosim_smoke.log
	grep -q '^smoke_errors = 0$$' $(SEQUENCER_BUILD)/cosim_smoke.log

sequencer-spice: $(SEQUENCER_BUILD)/sar_logic_cells.spice

$(SEQUENCER_BUILD)/sar_logic_synth.json: $(SEQUENCER_RTL) scripts/synth_sequencer.tcl
	@mkdir -p $(@D)
	SEQUENCER_RTL=$(SEQUENCER_RTL) SEQUENCER_LIBERTY=$(SEQUENCER_LIBERTY) SEQUENCER_BUILD=$(SEQUENCER_BUILD) \
	    yosys -q -l $(SEQUENCER_BUILD)/synth.log -c scripts/synth_sequencer.tcl

$(SEQUENCER_BUILD)/sar_logic_cells.spice: $(SEQUENCER_BUILD)/sar_logic_synth.json scripts/cells_to_spice.py
	python3 scripts/cells_to_spice.py $< $(SEQUENCER_CELLS_SPICE) $@
