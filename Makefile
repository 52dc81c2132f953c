# ganilo: 57-64 GHz OOK self-demodulator on IHP SG13G2. `make` lists the targets.
# Every simulation goes through signoff (the project's sign-off tool).

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2),)
$(error PDK_ROOT/ihp-sg13g2 not found (PDK_ROOT='$(PDK_ROOT)'): ganilo needs the IHP SG13G2 kit)
endif

.PHONY: help demo test sim lock-check clean

help: ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | column -t -s $$'\t'

demo: ## run the chain bench at tt through signoff sim; print the bits sent and decided
	signoff sim signoff/ganilo.toml chain --corner tt
	@grep -E '^bit [0-9]+:|^locked =|^bit_errors =|^p_mw =|lock flagged' build/signoff/ganilo.sim.chain/spec/chain/tt/run.log

test: ## the whole sign-off as CI runs it: signoff run on every configuration in signoff/
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

sim: ## one bench at one corner while designing: make sim BENCH=lock [CORNER=ss_hot]
	signoff sim signoff/ganilo.toml $(BENCH) --corner $(CORNER)

clean: ## remove build/
	rm -rf build
