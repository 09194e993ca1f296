# bierot: build, simulate and test. Every target runs from this folder.
#   make            build everything that is built from source (build/seq.spice, the core GDS)
#   make deps       the Python packages the project imports (requirements.txt)
#   make sim        the main job: the whole filter at the typical corner, printing its figures
#   make test       the project's own tests (post scripts, netlister, loop-gain method)
#   make signoff    the sign-off, whole (minutes); its last line is the verdict
#   make blocks     each block's bench once at tt (design aids)
#   make dr1        the transconductor's output current against input and v(n1), at tt
#   make crossings  each block's shortest bench at the specification's crossings
#   make layout     the drawn core, build/gds/bierot_core.gds (KLayout and the kit's PCells)
#   make layout-png its picture, doc/core_layout.png
# model, flow and plots are later parts of the plan: they say so and fail.

SIGNOFF ?= signoff
CONFIG  := signoff/bierot.toml
PYTHON  ?= python3
KLAYOUT ?= klayout

.PHONY: all deps seq sim test signoff blocks dr1 crossings model layout layout-png flow plots clean

all: seq layout

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

seq: build/seq.spice

build/seq.spice: rtl/seq.sv rtl/synth.tcl rtl/netlist_spice.py rtl/build.sh
	bash rtl/build.sh

sim: deps build/seq.spice
	$(SIGNOFF) sim $(CONFIG) function step tone30 cmfb --corner tt --samples 0

test: deps build/seq.spice
	$(PYTHON) -m pytest -q tests

signoff: deps build/seq.spice
	$(SIGNOFF) run $(CONFIG)

blocks: build/seq.spice
	for b in bias_dc gm_dr1 gm_cmfb tg_ron follower_dc phases_tran seq_tran; do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner tt || exit 1; done

dr1: build/seq.spice
	$(SIGNOFF) sim $(CONFIG) gm_dr1 --corner tt

CROSSINGS := slow_cold,fast_hot_low_supply,cold_fast_passives,hot_slow_passives

crossings: build/seq.spice
	$(SIGNOFF) sim benches/crossings.toml tg_ron follower_dc phases_tran bias_dc gm_dr1 \
	  --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings

# The kit's PCells load only inside KLayout, from its own path.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/core.py

# A small picture of the drawn core for the docs (doc/core_layout.png).
layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/plot.py

model flow plots:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build spec
