# watsd2 build and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all sim test unit signoff bench census clean

all: test

# whole modulator at one corner, printing the figures of both decks
# signoff sim runs every deck it is given and exits non-zero if one gave no figures.
sim:
	$(SIGNOFF) sim signoff/watsd2.toml mod_dc mod_sine --corner $(CORNER) --out build/sim

# stall census of the whole-modulator transient, outside CI
census:
	$(PYTHON) scripts/census.py --corner $(CORNER) --out build/census

# one bench while designing: make bench BENCH=ota1_ac CORNER=ss
bench:
	$(SIGNOFF) sim signoff/watsd2.toml $(BENCH) --corner $(CORNER)

test: unit signoff

unit:
	$(PYTHON) -m pytest -q -n 4 tests

signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

clean:
	rm -rf build spec
