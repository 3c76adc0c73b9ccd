# watsd2 build and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 4
RUNS ?= 4
SAMPLES ?= 0
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all sim test unit layout extract signoff bench census crossed doc-runs plots recovery clean

all: test

# whole modulator at one corner, printing the figures of both decks
# signoff sim runs every deck it is given and exits non-zero if one gave no figures.
sim: extract
	$(SIGNOFF) sim signoff/watsd2.toml mod_dc mod_sine --corner $(CORNER) --out build/sim

# stall census of the whole-modulator transient, outside CI: make census CORNER=tt,ss,ff RUNS=2
# SAMPLES=4 adds the mismatch samples of the sign-off beside each nominal mod_dc run.
census: extract
	$(PYTHON) scripts/census.py --corners $(CORNER) --runs $(RUNS) --samples $(SAMPLES) --jobs $(JOBS) --out build/census

# each block's shortest bench at the crossed corners, outside CI
CROSSED_BENCHES := bias_startup clkgen comparator ota1_ac ota1_swing ota2_ac int1_settle
CROSSED_CORNERS := ss_bcs,ff_wcs,sf,fs
crossed: extract
	@status=0; \
	$(SIGNOFF) sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 \
	  -j $(JOBS) --at vdd=1.08 --at temp=85 --out build/crossed/low_hot || status=1; \
	$(SIGNOFF) sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 \
	  -j $(JOBS) --at vdd=1.32 --at temp=0 --out build/crossed/high_cold || status=1; \
	exit $$status

# one bench while designing: make bench BENCH=ota1_ac CORNER=ss
bench: extract
	$(SIGNOFF) sim signoff/watsd2.toml $(BENCH) --corner $(CORNER)

test: unit signoff

# int1 drawn by its Magic script into build/layout (nothing of it is committed)
layout: build/layout/int1.gds

build/layout/int1.gds: layout/int1.tcl layout/lib.tcl layout/ota1.tcl layout/int1_sc.tcl scripts/extblock.py
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/int1.tcl \
	  < /dev/null > int1.log 2>&1 || { tail -n 20 int1.log; exit 1; }
	test -s $@ || { tail -n 20 build/layout/int1.log; echo "no $@"; exit 1; }
	$(KLAYOUT_PYTHON) scripts/extblock.py $@

# The benches simulate Magic's extraction of int1 with each transistor's fingers
# joined, as signoff/watsd2.toml names it; finger by finger it would triple the
# transient's device count.
extract: build/layout/int1_pex.spice

build/layout/int1_pex.spice: build/layout/int1.gds scripts/merge_fingers.py cells/int1.spice cells/ota1.spice signoff/int1.toml
	$(SIGNOFF) extract signoff/int1.toml int1
	$(PYTHON) scripts/merge_fingers.py build/extracted/int1.spice $@

# datasheet plots from one run of their benches at tt (outside CI)
DOC_RUN := build/doc/spec
PLOTS := doc/spectrum.png doc/swing_histogram.png doc/int1_settling.png doc/bias_startup.png

doc-runs: extract
	$(SIGNOFF) sim signoff/watsd2.toml model int1_settle bias_startup --corner tt --out build/doc

plots: $(PLOTS) doc/int1_layout.png

doc/spectrum.png: scripts/plot_spectrum.py
	$(PYTHON) scripts/plot_spectrum.py $(DOC_RUN)/model/tt/model/swing/bits.txt $@

doc/swing_histogram.png: scripts/plot_swing.py
	$(PYTHON) scripts/plot_swing.py $(DOC_RUN)/model/tt/lockstep/v1_transistor.txt $(DOC_RUN)/model/tt/model/swing/v1.txt $@

doc/int1_settling.png: scripts/plot_waveforms.py
	$(PYTHON) scripts/plot_waveforms.py settle $(DOC_RUN)/int1_settle/tt_temp_0_vdd_1.08/int1_settle.txt $@

doc/bias_startup.png: scripts/plot_waveforms.py
	$(PYTHON) scripts/plot_waveforms.py startup $(DOC_RUN)/bias_startup/tt_temp_0_vdd_1.08/bias_startup.txt $@

# overload and reset recovery of the model with the block parameters of the tt run
recovery:
	$(PYTHON) scripts/model_recovery.py --params $(DOC_RUN)/model/tt/model/swing/params.txt --out build/recovery

# picture of the layout for the datasheet, with KLayout's Python
doc/int1_layout.png: build/layout/int1.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@ int1

unit:
	$(PYTHON) -m pytest -q -n 4 --dist worksteal tests

signoff: layout extract
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

clean:
	rm -rf build spec
