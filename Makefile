# bierot: build, simulate and test. Every target runs from this folder.
#   make            build everything that is built from source (build/seq.spice, the core GDS)
#   make deps       the Python packages the project imports (requirements.txt)
#   make sim        the main job: the whole filter at the typical corner, benches side by side, each bench's figures as it ends
#   make test       the project's own tests (post scripts, netlister, loop-gain method)
#   make signoff    the sign-off, whole (minutes); its last line is the verdict
#   make blocks     each block's bench and the power-down transient once at tt (design aids)
#   make dr1        the transconductor's output current against input and v(n1), at tt
#   make crossings  the blocks' benches, the function bench and the model at the specification's crossings
#   make layout     the drawn core, build/gds/bierot_core.gds (KLayout and the kit's PCells)
#   make layout-png its picture, doc/core_layout.png
#   make model      the z-domain model from block simulations at every corner
#   make sequencer  the sequencer's Icarus benches (failures, unknown_outputs)
#   make flow       the stock OpenROAD flow on the sequencer, printing slack and violations
#   make plots      the datasheet's curves, from the last sign-off run (build/signoff/bierot) and the model

SIGNOFF ?= signoff
CONFIG  := signoff/bierot.toml
PYTHON  ?= python3
KLAYOUT ?= klayout

.PHONY: all deps seq sim test signoff blocks dr1 crossings model layout layout-png sequencer flow plots clean

CORE_GDS := build/gds/bierot_core.gds

all: seq layout

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

seq: build/seq.spice

build/seq.spice: rtl/seq.sv rtl/synth.tcl rtl/netlist_spice.py rtl/build.sh
	bash rtl/build.sh

# One signoff sim per bench, side by side: make prints each one's figures as it ends.
SIM_BENCHES := function step tone30 cmfb model

sim: deps build/seq.spice $(CORE_GDS)
	$(MAKE) --no-print-directory -j 5 --output-sync=target $(addprefix sim-,$(SIM_BENCHES))

sim-%: build/seq.spice $(CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) $* --corner tt --samples 0

test: deps build/seq.spice
	$(PYTHON) -m pytest -q tests

signoff: deps build/seq.spice $(CORE_GDS)
	$(SIGNOFF) run $(CONFIG)

blocks: build/seq.spice $(CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) bias_dc gm_dr1 gm_cmfb tg_ron follower_dc phases_tran seq_tran pd_current sampler \
	  --corner tt -j 4

dr1: build/seq.spice $(CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) gm_dr1 --corner tt

CROSSINGS := slow_cold,fast_hot_low_supply,cold_fast_passives,hot_slow_passives

crossings: deps build/seq.spice $(CORE_GDS)
	$(SIGNOFF) sim benches/crossings.toml tg_ron follower_dc phases_tran bias_dc gm_dr1 function model \
	  --corner $(CROSSINGS) --samples 0 -j 6 --out build/crossings

# The kit's PCells load only inside KLayout, from its own path.
layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/core.py

# A small picture of the drawn core for the docs (doc/core_layout.png).
layout-png: $(CORE_GDS)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/plot.py

model: deps build/seq.spice $(CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) model --corner tt,slow_cold,fast_hot,cold_fast_passives,fast_hot_low_supply \
	  --samples 0 -j 5

# The Icarus benches of the sequencer; fails unless every figure is 0.
sequencer:
	bash benches/sequencer.sh --strict

# The stock OpenROAD flow on the sequencer, in build/flow (about a minute).
flow:
	bash flow/run.sh

plots: deps layout-png
	$(PYTHON) doc/plots.py --run build/signoff/bierot --out doc

clean:
	rm -rf build spec
