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

.PHONY: all netlists typ corners mismatch crossings testmode width curves characteristics check extract clean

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

# each binding row at its worst corner, 20 fixed-seed samples, and the bias generator's start-up path at
# the corner where it lets go closest to the settled line
MISMATCH := ac:ff_cold ac:ff_hot loop:ss_hot noise:ss_hot thd:ff_hot thd:ss_cold inject:ss_cold startup:tt startup:ss_cold testmode:ff_cold typ:tt

mismatch: all
	@for run in $(MISMATCH); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  signoff sim $(CONFIG) $$bench --corner $$corner --samples 20 --out build/signoff/mismatch/$$bench-$$corner || exit 1; \
	done
	@for corner in ss_cold ss_hot ff_hot; do \
	  signoff sim signoff/ruftia_bias.toml bias --corner $$corner --samples 20 --out build/signoff/mismatch/bias-$$corner || exit 1; \
	done

# crossings of the ranges that no corner holds: each block's shortest bench in its own configuration,
# and the macro's ac, loop and thd for the headroom
CROSSINGS := ss_cold:vdd=3.6 ff_hot:vdd=3.0 ss_cold:temp=85
BLOCK_BENCHES := ruftia_level:level ruftia_outsw:outsw ruftia_inject:inject_block ruftia_clamp:clamp ruftia_bias:bias ruftia:ac ruftia:loop ruftia:thd

crossings: all
	@for run in $(CROSSINGS); do \
	  corner=$${run%%:*}; at=$${run##*:}; \
	  for block in $(BLOCK_BENCHES); do \
	    config=$${block%%:*}; bench=$${block##*:}; \
	    signoff sim signoff/$$config.toml $$bench --corner $$corner --at $$at --out build/signoff/crossings/$$corner-$$at/$$bench || exit 1; \
	  done; \
	done

width: all
	python3 scripts/width.py

# every configuration runs at once, each into its own log, printed in order once all have ended;
# the macro's and the array's simulations share the cores, so that CI stays within 30 minutes
check: all
	python3 -m unittest discover -s tests -v
	@mkdir -p build/check
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.rc ) & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/check/$$name.log; \
	  rc=$$(cat build/check/$$name.rc 2>/dev/null || echo missing); \
	  [ "$$rc" = 0 ] || { echo "check: signoff run $$config ended with $$rc"; status=1; }; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# rules of the logic and the cosimulation
-include mk/*.mk

# the datasheet's curves and its table of characteristics, schematic beside extracted
DATASHEET_BENCHES := ac loop noise thd inject startup psrr overload

curves: all
	signoff sim $(CONFIG) $(DATASHEET_BENCHES) --samples 0 --out build/signoff/curves
	python3 scripts/curves.py build/signoff/curves

characteristics: curves
	signoff sim $(CONFIG) $(DATASHEET_BENCHES) --schematic --samples 0 --out build/signoff/schematic
	python3 scripts/characteristics.py build/signoff/schematic build/signoff/curves doc/characteristics.rst
