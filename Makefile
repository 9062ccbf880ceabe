# rev-rail build and checks

SIGNOFF ?= signoff
PYTHON ?= python3
OPENVAF ?= openvaf
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc loop step psrr startup noise enable trim

.PHONY: all typical test check lock clean blocks crossings crossing-runs layout layout-png model datasheet bursts

all: typical

# typical results table at tt, with the drawn blocks extracted from their layouts
typical: layout
	@mkdir -p build
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/ldo.toml $$bench --corner tt > build/typical.$$bench.log 2>&1 || { cat build/typical.$$bench.log; exit 1; }; \
	done
	@$(PYTHON) -m revrail.table --corners tt --config signoff/ldo.toml build/signoff/ldo.sim.*/spec/values.csv

test:
	$(PYTHON) -m pytest -q

# the layouts and the model come first, because the tests read the macro's LEF from build/
check: layout model
	$(PYTHON) -m pytest -q
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# Verilog-A model of the regulator, which the model bench loads
model: build/model/ldo.osdi

build/model/ldo.osdi: model/ldo.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# drawn blocks from their Magic scripts. Magic leaves a failed script without an error status,
# so each target checks that the GDS was written.
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := ldo_bias ldo_ea ldo_comp ldo_pass ldo_div ldo_trim ldo_en
MACRO := ldo
layout: $(addprefix layout-,$(DRAWN)) layout-$(MACRO)

# the macro reads the blocks' GDS, and writes its LEF beside its own
layout-$(MACRO): $(addprefix layout-,$(DRAWN))
	@mkdir -p build/layout
	@rm -f build/layout/$(MACRO).gds build/layout/$(MACRO).lef
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$(MACRO).tcl < /dev/null > $(MACRO).log 2>&1; \
	  test -s $(MACRO).gds && test -s $(MACRO).lef || { tail -n 20 $(MACRO).log; echo "layout: layout/$(MACRO).tcl wrote no GDS or LEF" >&2; exit 1; }

layout-%:
	@test -f "$(MAGICRC)" || { echo "layout: no sky130A.magicrc under PDK_ROOT" >&2; exit 1; }
	@mkdir -p build/layout
	@rm -f build/layout/$*.gds
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1; \
	  test -s $*.gds || { tail -n 20 $*.log; echo "layout: layout/$*.tcl wrote no GDS" >&2; exit 1; }

# picture of the layout for the documents, drawn with KLayout's Python module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-png: layout
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout-png: set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	@for cell in $(DRAWN) $(MACRO); do \
	  $(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build

# every block testbench at the three corners
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
blocks:
	@for bench in $(BLOCK_BENCHES); do for corner in tt ss_cold ff_hot; do \
	  echo "== $$bench $$corner"; benches/blocks/run $$bench $$corner || exit 1; \
	done; done

# block testbenches at the corner crossings, whole regulator at the two supply crossings
CROSSINGS := ss_cold_high_vdd ff_hot_low_vdd tt_passives_high tt_passives_low ss_cold_passives_low ff_hot_passives_high
WHOLE_CROSSINGS := ss_cold_high_vdd ff_hot_low_vdd
WHOLE_BENCHES := loop startup enable
# the crossings hold the trim at code 16; the enable bench's other codes run at the corners
WHOLE_AT_enable := --at code=16
WHOLE_CORNER_ss_cold_high_vdd := ss_cold
WHOLE_VDD_ss_cold_high_vdd := 1.95
WHOLE_CORNER_ff_hot_low_vdd := ff_hot
WHOLE_VDD_ff_hot_low_vdd := 1.7
CROSSING_LOGS := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(BLOCK_BENCHES),build/crossings/blocks/$(crossing)/$(bench).log)) \
  $(foreach crossing,$(WHOLE_CROSSINGS),$(foreach bench,$(WHOLE_BENCHES),build/crossings/ldo/$(crossing)/$(bench).log))

# Three runs at a time, because the machine is shared. A failed run still leaves its log, which the
# generator turns into a missing result and a non-zero exit.
crossings: layout
	@rm -rf build/crossings
	@$(MAKE) --no-print-directory -j3 crossing-runs
	@$(PYTHON) -m revrail.crossings

crossing-runs: $(CROSSING_LOGS)

build/crossings/blocks/%.log:
	@mkdir -p $(@D)
	@echo "== $(*F) $(*D)"
	@status=0; benches/blocks/run $(*F) $(*D) > $@.part 2>&1 || status=$$?; \
	  echo "exit status $$status" >> $@.part; mv $@.part $@

build/crossings/ldo/%.log:
	@mkdir -p $(@D)
	@echo "== $(*F) $(*D)"
	@status=0; $(SIGNOFF) sim signoff/ldo.toml $(*F) --corner $(WHOLE_CORNER_$(*D)) \
	  --at vdd=$(WHOLE_VDD_$(*D)) --at iload=1e-4,1e-2 $(WHOLE_AT_$(*F)) --out build/crossings/ldo/$* -j 1 > $@.part 2>&1 || status=$$?; \
	  echo "exit status $$status" >> $@.part; mv $@.part $@

# Datasheet from fresh runs at the three corners, not part of make check. matplotlib is needed only
# here, so it goes into a venv of its own, which is also first on PATH for the benches' post scripts.
DATASHEET_VENV := build/datasheet-venv
DATASHEET_PACKAGES := numpy scipy matplotlib

DRAWN_GDS := $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN) $(MACRO)))

datasheet: $(DRAWN_GDS) $(DATASHEET_VENV)/installed
	@start=$$(date +%s); \
	  PATH="$(CURDIR)/$(DATASHEET_VENV)/bin:$$PATH" $(DATASHEET_VENV)/bin/python -m revrail.datasheet --signoff $(SIGNOFF) || exit 1; \
	  echo "datasheet wall time: $$(( $$(date +%s) - start )) s"

build/layout/%.gds: layout/%.tcl
	@$(MAKE) --no-print-directory layout-$*

build/layout/$(MACRO).gds: layout/$(MACRO).tcl $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

$(DATASHEET_VENV)/installed:
	$(PYTHON) -m venv $(DATASHEET_VENV)
	$(DATASHEET_VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(DATASHEET_PACKAGES)
	@touch $@

# Seeded load bursts through the Verilog-A model, refitted at each corner, not part of make check.
# The table is written even when a corner fails, and the target then ends non-zero.
bursts: $(DRAWN_GDS) build/model/ldo.osdi $(DATASHEET_VENV)/installed
	@start=$$(date +%s); status=0; \
	  PATH="$(CURDIR)/$(DATASHEET_VENV)/bin:$$PATH" $(DATASHEET_VENV)/bin/python -m revrail.bursts --signoff $(SIGNOFF) || status=$$?; \
	  echo "bursts wall time: $$(( $$(date +%s) - start )) s"; exit $$status
