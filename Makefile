SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/ruftia.toml
BENCHES := ac loop noise thd inject startup typ testmode

.PHONY: all netlists typ corners mismatch testmode width curves check extract linearity-long clean

all: netlists cosim

netlists: $(NETLISTS)

# xschem needs ~/.xschem where HOME is empty, and undo in memory when several run at once
build/spice/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/spice $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/spice -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

typ: all
	signoff sim $(CONFIG) typ --corner tt --out build/signoff/typ

testmode: all
	signoff sim $(CONFIG) testmode --corner tt --out build/signoff/testmode

corners: all
	signoff sim $(CONFIG) $(BENCHES) --samples 0 --out build/signoff/corners

mismatch: all
	signoff sim $(CONFIG) thd --corner ss_cold --samples 20 --out build/signoff/mismatch

width: all
	python3 scripts/width.py

check: all
	python3 -m unittest discover -s tests -v
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

extract:
	@echo "make extract: the core is not drawn yet, so there is nothing to extract" >&2; exit 1

linearity-long:
	@echo "make linearity-long: the real-number model does not exist yet" >&2; exit 1

clean:
	rm -rf build

# rules of the logic and the cosimulation
-include mk/*.mk

curves: all
	signoff sim $(CONFIG) ac loop --samples 0 --out build/signoff/curves
	python3 scripts/curves.py build/signoff/curves
