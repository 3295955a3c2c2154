SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/schkomp.toml)

.PHONY: all build typical test signoff unit clean

all: typical

include rtl/rtl.mk

build: cosim

# every bench of the whole circuit at the typical corner
typical: build
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/schkomp.toml $$bench --corner tt | grep -v '^Not a sign-off' || exit 1; \
	done

test: build signoff unit

signoff: build
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

unit:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
