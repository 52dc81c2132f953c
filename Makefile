# ==========================================================================
# Makefile   ganilo sign-off, design runs and records
# ==========================================================================
SHELL   := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
STEPS   ?= 0.25e-12,0.5e-12
RECORDS := benches/records.toml
CROSS   := ss_cold,ss_cold_bcs,ff_hot,ff_hot_wcs
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))
NETLISTS := $(patsubst layout/%.py,build/extracted/%.merged.spice,$(wildcard layout/*.py))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2),)
$(error PDK_ROOT/ihp-sg13g2 not found (PDK_ROOT='$(PDK_ROOT)'): ganilo needs the IHP SG13G2 kit)
endif

.PHONY: help demo test sim layout netlists timestep startup mismatch crossings clean

help: ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | column -t -s $$'\t'

demo: ## the chain bench at tt: prints the bits sent and decided
	signoff sim signoff/ganilo.toml chain --corner tt
	@grep -E '^bit [0-9]+:|^locked =|^bit_errors =|^p_mw =|lock flagged' build/signoff/ganilo.sim.chain/spec/chain/tt/run.log

test: layout netlists ## the whole sign-off as CI runs it, every configuration in signoff/
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

sim: ## one bench at one corner: make sim BENCH=lock [CORNER=ss_hot]
	signoff sim signoff/ganilo.toml $(BENCH) --corner $(CORNER)

layout: $(LAYOUTS) ## draw build/gds/ from layout/*.py

build/gds/%.gds: layout/%.py
	$(KLAYOUT) -r $<

netlists: $(NETLISTS) ## signoff's extraction of each drawn block, its fingers merged (ganilo.toml simulates these)

build/extracted/%.merged.spice: build/gds/%.gds spice/%.spice benches/merge_fingers.py
	signoff extract signoff/$*.toml $*
	python3 benches/merge_fingers.py build/extracted/$*.spice $@ spice/$*.spice

doc/%_layout.png: build/gds/%.gds doc/layout_png.py ## picture of a layout (doc/mixer_layout.png, doc/osc_core_layout.png)
	$(KLAYOUT) -r doc/layout_png.py -rd gds=$< -rd png=$@

timestep: ## convergence of BENCH in tmax and reltol at tt (doc/records/timestep.md)
	signoff sim signoff/ganilo.toml $(BENCH) --corner tt --at tmax=$(STEPS)
	signoff sim signoff/ganilo.toml $(BENCH) --corner tt --at rtol=1e-3,1e-4

startup: ## frequency settling after start-up at CORNER (doc/records/startup.md)
	signoff sim $(RECORDS) startup --corner $(CORNER) --at code=0,128,255

mismatch: ## slicer offset over 200 fixed-seed samples at tt (doc/records/mismatch.md)
	signoff sim signoff/ganilo.toml slicer_offset --corner tt --samples 200 -j 2

crossings: ## each block's shortest bench at the crossing corners (doc/records/crossings.md)
	@status=0; \
	signoff sim $(RECORDS) dcop stab dac lock --corner $(CROSS) --samples 0 -j 2 --out build/signoff/crossings || status=1; \
	signoff sim $(RECORDS) slicer_offset --corner $(CROSS) --samples 10 -j 2 --out build/signoff/crossings.slicer || status=1; \
	exit $$status

clean: ## remove build/
	rm -rf build
