# watsd2 build and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 4
RUNS ?= 4
SAMPLES ?= 0

.PHONY: all sim test unit signoff bench census crossed clean

all: test

# whole modulator at one corner, printing the figures of both decks
# signoff sim runs every deck it is given and exits non-zero if one gave no figures.
sim:
	$(SIGNOFF) sim signoff/watsd2.toml mod_dc mod_sine --corner $(CORNER) --out build/sim

# stall census of the whole-modulator transient, outside CI: make census CORNER=tt,ss,ff RUNS=2
# SAMPLES=4 adds the mismatch samples of the sign-off beside each nominal mod_dc run.
census:
	$(PYTHON) scripts/census.py --corners $(CORNER) --runs $(RUNS) --samples $(SAMPLES) --jobs $(JOBS) --out build/census

# each block's shortest bench at the crossed corners, outside CI
CROSSED_BENCHES := bias_startup clkgen comparator ota1_ac ota1_swing ota2_ac int1_settle
CROSSED_CORNERS := ss_bcs,ff_wcs,sf,fs
crossed:
	@status=0; \
	$(SIGNOFF) sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 \
	  -j $(JOBS) --at vdd=1.08 --at temp=85 --out build/crossed/low_hot || status=1; \
	$(SIGNOFF) sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 \
	  -j $(JOBS) --at vdd=1.32 --at temp=0 --out build/crossed/high_cold || status=1; \
	exit $$status

# one bench while designing: make bench BENCH=ota1_ac CORNER=ss
bench:
	$(SIGNOFF) sim signoff/watsd2.toml $(BENCH) --corner $(CORNER)

test: unit signoff

unit:
	$(PYTHON) -m pytest -q -n 4 --dist worksteal tests

signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

clean:
	rm -rf build spec
