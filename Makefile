# Power sequencer, synthesised onto the kit standard cells for the SPICE benches
PDK_ROOT ?= /opt/pdk
RTL_STDCELL ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
RTL_LIBERTY ?= $(RTL_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL_CELLS ?= $(RTL_STDCELL)/spice/sg13g2_stdcell.spice
RTL_BUILD := build/rtl

.PHONY: rtl
rtl: $(RTL_BUILD)/napwell_sequencer.spice

$(RTL_BUILD)/napwell_sequencer.json: rtl/napwell_sequencer.sv rtl/synth.tcl $(RTL_LIBERTY)
	mkdir -p $(RTL_BUILD)
	rm -f $@
	TMPDIR=/tmp RTL_SOURCE=$< RTL_LIBERTY=$(RTL_LIBERTY) RTL_JSON=$@ \
	  RTL_VERILOG=$(RTL_BUILD)/napwell_sequencer.v \
	  yosys -q -l $(RTL_BUILD)/yosys.log -c rtl/synth.tcl

$(RTL_BUILD)/napwell_sequencer.spice: $(RTL_BUILD)/napwell_sequencer.json rtl/netlist_to_spice.py $(RTL_CELLS)
	python3 rtl/netlist_to_spice.py $< --cells $(RTL_CELLS) \
	  --top napwell_sequencer --source rtl/napwell_sequencer.sv -o $@

# Typed-out netlists and benches
GENERATED := circuits/napwell_column.spice circuits/napwell_row_decoder.spice \
  circuits/napwell_sram.spice benches/macro_sequence.sp benches/read_split.sp benches/retention.sp \
  benches/hold_snm.sp benches/wake_from_clamp.sp

.PHONY: generated
generated:
	python3 circuits/make_column.py
	python3 circuits/make_row_decoder.py
	python3 circuits/make_sram.py
	python3 benches/make_macro_benches.py
	python3 benches/make_hold_snm.py
	python3 benches/make_wake_from_clamp.py

# Python packages that the measurement code and its tests import
.PHONY: deps
deps:
	python3 -m pip install --no-cache-dir --quiet -r requirements.txt

# The macro at the typical corner, figures printed
.PHONY: typical
typical: deps rtl
	signoff sim signoff/napwell.toml macro_sequence --corner tt

# Unit tests, then every sign-off configuration whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test
test: deps rtl
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status
