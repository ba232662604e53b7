PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 4
CROSSINGS := ss_cold_hv,ss_hot_hv,ff_hot_lv,ff_cold_lv,tt_passives_bcs,tt_passives_wcs
BLOCK_BENCHES := ota1_ac ota2_ac ota1_offset comp_offset startup clkgen_timing ls_up_timing
# each drawn leaf's own bench, on its own configuration
LEAF_BENCHES := ota2:ota2_alone_ac int2_sc:int2_charge int2_sc:int2_gain comp:comp_decision bias:startup clkgen:clkgen_alone \
	ls_up:ls_up_alone ls_up_clk:ls_up_clk_alone ls_dn:ls_dn_alone
comma := ,
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all build test rules range mutants check signoff pending timing crosscheck crossings crossings-blocks seq flow sweep clean

all: build
	signoff sim signoff/dsm.toml modulator --corner $(CORNER)

LAYOUTS := ota1 ota2 int1_sc int2_sc comp bias clkgen ls_up ls_up_clk ls_dn
# largest first, for the picture
LAYOUT_ORDER := int1_sc int2_sc ota1 ota2 bias clkgen comp ls_up ls_up_clk ls_dn
LEAF_CONFIGS := $(filter-out signoff/dsm.toml,$(CONFIGS))
# cores of the modulator's configuration and of the leaves' configurations, which run beside it
DSM_JOBS ?= 6
LEAF_JOBS ?= 2

build: build/dsm_seq.spice $(LAYOUTS:%=build/merged/%.spice)

build/dsm_seq.json: rtl/dsm_seq.sv scripts/synth.tcl
	mkdir -p build
	LIBERTY=$(LIBERTY) OUT=build TMPDIR=/tmp yosys -q -l build/synth.log -c scripts/synth.tcl

build/dsm_seq.spice: build/dsm_seq.json scripts/netlist.py signoff/dsm.toml
	$(PYTHON) scripts/netlist.py build/dsm_seq.json $(STDCELL)/spice/sg13g2_stdcell.spice $@ \
		--bench-cells signoff/dsm.toml modulator timing dsm_dc crosscheck

# The kit's PCell library writes its modules to TMPDIR under fixed names at start-up and deletes them, so a
# KLayout started beside another can lose them. Each drawing gets a TMPDIR of its own.
define draw
	mkdir -p build/gds
	scratch=$$(mktemp -d); TMPDIR=$$scratch KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $< $(1) -rd output=$@; \
		status=$$?; rm -rf $$scratch; exit $$status
endef

build/gds/ota2.gds: layout/ota1.py layout/kit.py
	$(call draw,-rd cell=ota2)

build/gds/ls_up_clk.gds: layout/ls_up.py layout/kit.py
	$(call draw,-rd cell=ls_up_clk)

build/gds/%.gds: layout/%.py layout/kit.py
	$(call draw)

# the macro's benches simulate each leaf's extraction with its parallel fingers merged
build/merged/%.spice: build/gds/%.gds cells/%.spice scripts/merge_fingers.py
	mkdir -p build/merged
	signoff extract signoff/$*.toml $* > /dev/null
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

test:
	$(PYTHON) -m pytest -q tests

rules: $(LAYOUTS:%=build/gds/%.gds)
	$(PYTHON) scripts/rules.py $^

doc/leaves_layout.png: $(LAYOUTS:%=build/gds/%.gds) scripts/layout_png.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r scripts/layout_png.py -rd size=1000 -rd row_um=330 \
		-rd gds=$(subst $(eval) ,$(comma),$(LAYOUT_ORDER:%=build/gds/%.gds)) -rd png=$@

# every MOS card of the schematics and the merged extractions inside the kit model's valid range
range: $(LAYOUTS:%=build/merged/%.spice)
	$(PYTHON) scripts/device_range.py cells/*.spice top/*.spice $^

mutants:
	$(PYTHON) tests/mutants.py

# The modulator's configuration holds the longest runs, so it starts first, and the targets in BESIDE and the
# leaves' configurations run while it goes on.
BESIDE ?=
signoff: build
	@mkdir -p build/logs; \
	signoff run signoff/dsm.toml -j $(DSM_JOBS) > build/logs/signoff_dsm.log 2>&1 & dsm=$$!; \
	status=0; \
	$(if $(BESIDE),$(MAKE) --no-print-directory $(BESIDE) || status=1;) \
	for config in $(LEAF_CONFIGS); do signoff run $$config -j $(LEAF_JOBS) || status=1; done; \
	wait $$dsm || status=1; \
	cat build/logs/signoff_dsm.log; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: build
	@status=0; $(MAKE) --no-print-directory signoff BESIDE="test rules range mutants" || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

timing: build
	signoff sim signoff/dsm.toml timing --corner tt
	signoff sim signoff/dsm.toml timing --corner ss_cold

crosscheck: build
	signoff sim signoff/dsm.toml crosscheck --corner tt

seq: build/dsm_seq.json
	$(PYTHON) benches/seq_bench.py

# the model over input level at tt and at the corner of the lowest SNDR in the final CI run
SWEEP_CORNERS := tt ss_hot
sweep: build
	signoff sim signoff/dsm.toml model --corner $(subst $(eval) ,$(comma),$(SWEEP_CORNERS)) -j 2 --out build/sweep/blocks
	@set -e; for corner in $(SWEEP_CORNERS); do \
		echo "model over input level at $$corner"; \
		$(PYTHON) benches/model.py --sweep build/sweep/blocks/spec/model/$$corner/model_parameters.json \
			--levels=-80:0:2 --out build/sweep/$$corner; \
	done

# the blocks' benches alone, and then the modulator and the supply sequencing
crossings-blocks: build
	signoff sim crossings/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
		--out build/crossings/blocks
	signoff sim crossings/int1_sc.toml int1_charge --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/int1_sc
	@set -e; for leaf in $(LEAF_BENCHES); do \
		signoff sim crossings/$${leaf%%:*}.toml $${leaf#*:} --corner $(CROSSINGS) -j $(JOBS) \
			--out build/crossings/$${leaf%%:*}; \
	done

crossings: crossings-blocks
	signoff sim crossings/crossings.toml modulator --corner ss_cold_hv,ss_hot_hv -j $(JOBS) --out build/crossings/modulator
	signoff sim crossings/crossings.toml power_up --corner ff_hot,ss_cold --at vddd_first=0 --at ramp_us=1,100 \
		-j $(JOBS) --out build/crossings/vdda_first
	signoff sim crossings/crossings.toml power_up --corner ff_hot,ss_cold --at vddd_first=1 --at ramp_us=1 \
		-j $(JOBS) --out build/crossings/vddd_first

flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build
