SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := $(shell awk '/^\[\[bench\]\]/ {take = 1; next} take && /^name = / {gsub(/"/, "", $$3); print $$3; take = 0}' signoff/schkomp.toml)

.PHONY: all build layout pictures typical test signoff unit wake-phases wake-sweep sweep crossings clean

all: typical

include rtl/rtl.mk
include flow/flow.mk

build: cosim counts layout flow gate-models

# drawn cells, one KLayout script each
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUTS := $(patsubst layout/%.py,%,$(wildcard layout/*.py))

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd output=$@ -r $< || { rm -f $@; exit 1; }

# every bench of the whole circuit at the typical corner, side by side, then the results table
JOBS ?= $(shell nproc)

typical: build
	@$(SIGNOFF) sim signoff/schkomp.toml $(BENCHES) --corner tt -j $(JOBS) --out build/typical > build/typical.log 2>&1; \
	  status=$$?; grep -v '^Not a sign-off' build/typical.log | grep -v '^row '; echo; \
	  cat build/typical/spec/table.md; exit $$status

test: build signoff unit

signoff: build
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

unit:
	$(PYTHON) -m pytest -q tests

# BIAS_CYCLES and AMP_CYCLES from the wake phases at the three corners, written into the RTL
wake-phases: build
	$(PYTHON) scripts/phase_counts.py

# every alpha code over the three corners, outside CI (a few minutes on 8 cores)
wake-sweep: build
	scripts/wake_sweep.sh

# every alpha code over the three corners on the real-number model, outside CI; writes
# build/sweep/sweep.csv, build/sweep/settling.rst and doc/sweep.rst
sweep: build
	$(PYTHON) scripts/model_sweep.py

# datasheet curves from the last sign-off run and pictures of the drawn cells, outside CI
pictures: layout
	$(PYTHON) scripts/plots.py
	for cell in $(LAYOUTS); do $(PYTHON) scripts/layout_png.py build/gds/$$cell.gds doc/layout_$$cell.png || exit 1; done

# each block's shortest bench at the crossings of the corners, outside CI; writes doc/crossings.rst
crossings: build
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
