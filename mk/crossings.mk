# Shortest bench of each block at the crossings of the ranges, outside CI; run with make -j6 crossings

CROSSING_BENCHES := phase cx offset settle plates events
CROSSING_CORNERS := ss_hot ff_cold ff_hot_low mim_wcs_mos_ff mim_bcs_mos_ss

.PHONY: crossings $(addprefix crossing-,$(CROSSING_BENCHES))

crossings: $(addprefix crossing-,$(CROSSING_BENCHES))
	@cat $(addprefix build/crossings/,$(addsuffix .txt,$(CROSSING_BENCHES)))

# A bench that fails at one corner still runs at the others, and its output is kept.
$(addprefix crossing-,$(CROSSING_BENCHES)): crossing-%: cosim-vvp
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
	  $(SIGNOFF) sim benches/crossings.toml $* --corner $$corner 2>&1 || echo "$* $$corner: signoff exit $$?"; \
	done > build/crossings/$*.txt
