# rev-rail build and checks

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc loop step psrr startup noise

.PHONY: all typical test check lock clean blocks

all: typical

# typical results table, schematic at tt
typical:
	@mkdir -p build
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/ldo.toml $$bench --corner tt > build/typical.$$bench.log 2>&1 || { cat build/typical.$$bench.log; exit 1; }; \
	done
	@$(PYTHON) -m revrail.table --corners tt build/signoff/ldo.sim.*/spec/values.csv

test:
	$(PYTHON) -m pytest -q

check: test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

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
