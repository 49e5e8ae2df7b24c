# remnull
SHELL := bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/remnull.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
B ?= top
C ?= tt
S ?= 0
SIMLOG := build/signoff/remnull.sim.top/spec/top/tt/post.log

.PHONY: all rtl sim bench test pytest signoff pending clean

all: rtl

# sequencer for d_cosim
rtl: build/rtl/seq_cosim.vvp

build/rtl/seq_cosim.vvp: rtl/seq.sv rtl/seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# whole circuit at typical: Vd at every code and the null code
sim: rtl
	$(SIGNOFF) sim $(CONFIG) top --corner tt --samples 0
	@grep -E '^(code|null search)' $(SIMLOG)

# one bench at one corner: make bench B=dc C=ss_cold (S=10 for mismatch samples)
bench: rtl
	$(SIGNOFF) sim $(CONFIG) $(B) --corner $(C) --samples $(S)

# what CI runs
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit $$?; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
