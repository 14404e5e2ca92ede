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

# Sequencer through the kit's stock OpenROAD flow, placed and routed in build/flow
FLOW_HOME ?= /opt/orfs/flow

.PHONY: flow
flow:
	FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) flow/run_flow.sh $(CURDIR)/build/flow

# Column layout, written again on every call since a fault patches its script
PYTHON_EXE ?= python3
LAYOUT_GDS := build/layout/napwell_column.gds

.PHONY: layout layout-picture
layout:
	$(PYTHON_EXE) layout/napwell_column.py

layout-picture: layout
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT_GDS) doc/napwell_column.png

# Typed-out netlists and benches
GENERATED := circuits/napwell_column.spice circuits/napwell_row_decoder.spice \
  circuits/napwell_sram.spice benches/macro_sequence.sp benches/read_split.sp benches/model_read.sp benches/retention.sp \
  benches/hold_snm.sp benches/wake_from_clamp.sp benches/read_cycle.sp benches/retention_clock.sp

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

# The macro at the typical corner, at 1.2 V and at 0.9 V side by side, with
# each run's simulated time printed every half minute and the figures at the end
TYPICAL_OUT := build/typical

.PHONY: typical
typical: deps rtl layout
	@mkdir -p $(dir $(TYPICAL_OUT))
	@echo "macro_sequence at tt, 1.2 V and 0.9 V, in $(TYPICAL_OUT)/spec/macro_sequence"
	@signoff sim signoff/napwell.toml macro_sequence --corner tt --out $(TYPICAL_OUT) > $(TYPICAL_OUT).log 2>&1 & \
	  run=$$!; while kill -0 $$run 2> /dev/null; do \
	    sleep 30; cat $(TYPICAL_OUT)/spec/macro_sequence/*/progress.txt 2> /dev/null || true; \
	  done; \
	  wait $$run; status=$$?; cat $(TYPICAL_OUT).log; exit $$status

# Unit tests, then every sign-off configuration whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test
test: deps rtl layout
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# Read-path model checks outside CI, at the slow and typical corners: the model
# bench through signoff, then its estimator against plain Monte Carlo and its
# split against transistor reads with the access and pull-down shifted by 0, 3
# and 6 sigma, written to build/model_checks/CORNER/checks.json
MODEL_CHECK_CORNERS := ss_cold tt
MODEL_CHECK_OUT := build/model_checks

.PHONY: model-checks
model-checks: deps rtl layout
	rm -rf $(MODEL_CHECK_OUT)
	mkdir -p $(MODEL_CHECK_OUT)
	@status=0; for corner in $(MODEL_CHECK_CORNERS); do \
	  ( signoff sim signoff/napwell.toml model --corner $$corner -j 1 --out $(MODEL_CHECK_OUT)/sim_$$corner \
	      > $(MODEL_CHECK_OUT)/sim_$$corner.log 2>&1; \
	    python3 model/checks.py --corner $$corner --inputs $(MODEL_CHECK_OUT)/sim_$$corner/spec/model/$$corner \
	      --out $(MODEL_CHECK_OUT)/$$corner > $(MODEL_CHECK_OUT)/$$corner.log 2>&1 ) & \
	done; wait; \
	cat $(MODEL_CHECK_OUT)/sim_*.log; for corner in $(MODEL_CHECK_CORNERS); do \
	  cat $(MODEL_CHECK_OUT)/$$corner/checks.json || status=1; done; exit $$status

# Crossings outside CI: each block's shortest bench at the corners of
# crossings/napwell_crossings.toml, typed out into doc/crossings.md
CROSSING_CONFIG := crossings/napwell_crossings.toml
CROSSING_TABLE := crossings/crossings_table.py
CROSSING_OUT := build/crossings
CROSSING_BENCHES := read_snm write_margin hold_snm sa_offset read_split retention wake_from_clamp
CROSSING_PRINTED := hold_snm.vdda_retention_v retention.vdda_retention_v wake_from_clamp.vdda_clamp_v
# hold_snm sweeps a schematic bitcell on the VDDA that the extracted array sets;
# read_split reads rows 0 and 15 alone, and the middle rows split less
CROSSING_LABELS := hold_snm=schematic cell on the extracted array's VDDA;read_split=extracted column, rows 0 and 15
CROSSING_SAMPLES := 3
CROSSING_JOBS := $(shell cores=$$(nproc); echo $$(( cores < 3 ? cores : 3 )))

# read_split and retention are the long benches, so they run only at the
# crossings that can lose their rows, to hold the whole run near 40 CPU-minutes.
CROSSING_ONLY := read_split=ss_hot_low,ff_hot_low,sf_cold_high,ss_cold_bcs retention=fs_hot_high \
  wake_from_clamp=ss_hot_low

# One run a crossing for the benches with mismatch rows and one for the rest,
# named CROSSING.mismatch and CROSSING.nominal
CROSSING_SELECT = --benches "$(CROSSING_BENCHES)" --only "$(CROSSING_ONLY)"
CROSSING_RUNS = $(shell python3 $(CROSSING_TABLE) runs $(CROSSING_CONFIG) $(CROSSING_SELECT))

.PHONY: crossings crossing-runs
crossings: deps rtl layout
	rm -rf $(CROSSING_OUT)
	mkdir -p $(CROSSING_OUT)/logs
	printf 'date=%s\ncommit=%s\nchanges=%s\nsamples=%s\n' "$$(date -u +%Y-%m-%d)" \
	  "$$(git rev-parse --short HEAD)" "$$(git status --porcelain | wc -l)" \
	  $(CROSSING_SAMPLES) > $(CROSSING_OUT)/run.txt
	/usr/bin/time -f '%U %S' -o $(CROSSING_OUT)/cpu.txt \
	  $(MAKE) --no-print-directory -j $(CROSSING_JOBS) crossing-runs
	python3 $(CROSSING_TABLE) table $(CROSSING_CONFIG) --runs $(CROSSING_OUT)/runs \
	  --logs $(CROSSING_OUT)/logs --run $(CROSSING_OUT)/run.txt --cpu $(CROSSING_OUT)/cpu.txt \
	  $(CROSSING_SELECT) --printed "$(CROSSING_PRINTED)" --labels "$(CROSSING_LABELS)" -o doc/crossings.md

crossing-runs: $(patsubst %,$(CROSSING_OUT)/logs/%.status,$(CROSSING_RUNS))

# signoff sim exits 1 on a miss or a failed run. The table shows both, so the
# status is kept and the recipe goes on.
$(CROSSING_OUT)/logs/%.status:
	@echo "crossing run $*"
	@signoff sim $(CROSSING_CONFIG) \
	  $$(python3 $(CROSSING_TABLE) benches $(CROSSING_CONFIG) $* $(CROSSING_SELECT)) \
	  --corner $(basename $*) --samples $(if $(filter .mismatch,$(suffix $*)),$(CROSSING_SAMPLES),0) \
	  -j 1 --out $(CROSSING_OUT)/runs/$(basename $*)/$(subst .,,$(suffix $*)) \
	  > $(CROSSING_OUT)/logs/$*.log 2>&1; echo $$? > $@

# Datasheet plots from fresh simulations (about 40 CPU-minutes). The SNM
# butterflies are drawn at the corner where CI finds each SNM least.
.PHONY: datasheet-plots
datasheet-plots: deps rtl layout
	python3 measure/datasheet_plots.py --read-snm-corner fs_hot --hold-snm-corner fs_hot

# Retention current with CLK running at 50 MHz, outside CI, at tt and ff_hot
RETENTION_CLOCK_OUT := build/retention_clock

.PHONY: retention-clock
retention-clock: deps rtl layout
	rm -rf $(RETENTION_CLOCK_OUT)
	mkdir -p $(RETENTION_CLOCK_OUT)
	@for corner in tt ff_hot; do \
	  signoff sim extras/napwell_extras.toml retention_clock --corner $$corner -j 1 \
	    --out $(RETENTION_CLOCK_OUT)/$$corner > $(RETENTION_CLOCK_OUT)/$$corner.log 2>&1 & \
	done; status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	cat $(RETENTION_CLOCK_OUT)/*.log; exit $$status
