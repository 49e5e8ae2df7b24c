# remnull
SHELL := bash
PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
CONFIG := signoff/remnull.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
B ?= top
C ?= tt
S ?= 0
SIMLOG := build/signoff/remnull.sim.top/spec/top/tt/post.log

.PHONY: all rtl layout extract sim bench test pytest signoff pending crossed studies yield feedthrough datasheet clean

all: rtl

# sequencer for d_cosim
rtl: build/rtl/seq_cosim.vvp

build/rtl/seq_cosim.vvp: rtl/seq.sv rtl/seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# drawn cells, one klayout.db script each: build/gds/CELL.gds
CELLS := $(sort $(basename $(notdir $(filter-out layout/devices.py,$(wildcard layout/*.py)))))
GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted_merged/%.spice)

layout: $(GDS)

build/gds/%.gds: layout/%.py layout/devices.py
	$(PYTHON) layout/$*.py

# their extraction by Magic with identical fingers merged: build/extracted_merged/CELL.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

extract: $(EXTRACTED)

build/extracted_merged/%.spice: build/gds/%.gds layout/extract.tcl cir/%.sp
	CELLS=$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null

# whole circuit at typical: Vd at every code and the null code
sim: rtl extract
	$(SIGNOFF) sim $(CONFIG) top --corner tt --samples 0
	@grep -E '^(code|null search)' $(SIMLOG)

# one bench at one corner: make bench B=dc C=ss_cold (S=10 for mismatch samples)
bench: rtl extract
	$(SIGNOFF) sim $(CONFIG) $(B) --corner $(C) --samples $(S)

# what CI runs
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout extract
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit $$?; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# each block's shortest bench at the crossed corners, outside CI (doc/crossed.rst); J runs at once
CROSSED := signoff/crossed/crossed.toml
CROSSINGS := ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot,sf_cold,sf_hot,fs_cold,fs_hot
CROSSED_OUT := build/signoff/crossed
J ?= 2

crossed:
	@echo "crossed: slow cold as locked, fast hot at 1.6 V"
	$(SIGNOFF) sim signoff/bias.toml biascopy --schematic --corner ss_cold,ff_hot --at vdd=1.6 \
	  -j $(J) --out $(CROSSED_OUT)/bias
	$(SIGNOFF) sim signoff/buf.toml bufloop --schematic --corner ss_cold,ff_hot --at vdd=1.6 \
	  -j $(J) --out $(CROSSED_OUT)/buf
	$(SIGNOFF) sim $(CONFIG) cmpcheck cmpoffset dc settle --schematic --corner ss_cold,ff_hot \
	  --at vdd=1.6 --samples 0 -j $(J) --out $(CROSSED_OUT)/locked
	@echo "crossed: process against resistors and capacitors, sf and fs, at 1.6 and 1.95 V"
	$(SIGNOFF) sim $(CROSSED) biascopy bufloop cmpcheck cmpoffset dc settle --schematic \
	  --corner $(CROSSINGS) --at vdd=1.6,1.95 --samples 0 -j $(J) --out $(CROSSED_OUT)/crossed

RUN_NAME ?= $(shell git rev-parse --short HEAD)

# the model over mismatch samples, outside CI (doc/yield.rst, doc/feedthrough.rst)
STUDY_SAMPLES ?= 30
STUDY_OUT := build/study

studies: yield feedthrough

# The model bench's rows at tt alone read as not measured at ss_cold and ff_cold, so sim's exit
# status is not used: the study counts the samples whose block runs ended.
$(STUDY_OUT)/done: rtl layout extract
	rm -rf $(STUDY_OUT)
	-$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_cold --samples $(STUDY_SAMPLES) -j $(J) \
	  --out $(STUDY_OUT)
	touch $@

yield: $(STUDY_OUT)/done
	$(PYTHON) model/study.py yield $(STUDY_OUT)/spec/model --samples $(STUDY_SAMPLES) --rst doc/yield.rst \
	  --name "on commit $(RUN_NAME)"

feedthrough: $(STUDY_OUT)/done
	$(PYTHON) model/study.py feedthrough $(STUDY_OUT)/spec/model --samples $(STUDY_SAMPLES) \
	  --rst doc/feedthrough.rst --name "on commit $(RUN_NAME)"

# the datasheet's curves and characteristics from the last sign-off run (needs matplotlib)
RUN ?= build/signoff/remnull

datasheet:
	$(PYTHON) doc/datasheet.py $(RUN) --name "the sign-off run of commit $(RUN_NAME)"

clean:
	rm -rf build spec
