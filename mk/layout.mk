LAYOUT_DIR := build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

# every block with a script in layout/; those that hold an isolated p-well get the project's own
# extraction, since Magic extracts no isolbox
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/ruftia_*.tcl)))
ISOLATED_CELLS := $(filter ruftia_core ruftia_outsw ruftia_channel,$(LAYOUT_CELLS))

.PHONY: layout lvs-core lvs-blocks lvs-array layout-plot

# schematics of the blocks that hold an isolated well, for the kit's LVS deck
CHANNEL_SCHEMATICS := spice/ruftia_channel.spice spice/ruftia_core.spice \
	$(foreach cell,amp follower feedback filter inject clamp outsw level,build/spice/ruftia_$(cell).spice) \
	$(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# the drawn blocks and their own extractions are part of every build, since signoff run reads both
all: layout

layout: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds) $(ISOLATED_CELLS:%=$(LAYOUT_DIR)/%.spice) $(LAYOUT_DIR)/ruftia_array.spice

$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/draw.tcl layout/rows.tcl layout/finish_gds.py
	@mkdir -p $(LAYOUT_DIR)
	$(MAGIC) layout/$*.tcl > $(LAYOUT_DIR)/$*.draw.log 2>&1 || { tail -20 $(LAYOUT_DIR)/$*.draw.log; exit 1; }
	@test -f $@ || { echo "$@: not written, see $(LAYOUT_DIR)/$*.draw.log"; exit 1; }
	$(KLAYOUT_PYTHON) layout/finish_gds.py $@

$(LAYOUT_DIR)/%.spice: $(LAYOUT_DIR)/%.gds layout/extract.tcl
	rm -f $@ $(LAYOUT_DIR)/$*_magic.spice
	CELL=$* $(MAGIC) layout/extract.tcl > $(LAYOUT_DIR)/$*.extract.log 2>&1 || { tail -20 $(LAYOUT_DIR)/$*.extract.log; exit 1; }
	@grep -q '^XDW[0-9]* .* isolbox ' $@ || { echo "$@: no isolbox"; rm -f $@; exit 1; }
	@test $@ -nt $< || { echo "$@: older than the layout"; rm -f $@; exit 1; }

# the array: the generator and the array's own wiring extracted flat, the channel's own extraction
# under it, and the straps' resistance from the drawn widths
$(LAYOUT_DIR)/ruftia_array.spice: $(LAYOUT_DIR)/ruftia_array.gds $(LAYOUT_DIR)/ruftia_channel.spice layout/array_netlist.py layout/extract.tcl spice/ruftia_array.spice
	$(KLAYOUT_PYTHON) layout/array_netlist.py wires $<
	rm -f $@ $(LAYOUT_DIR)/ruftia_array_wires.spice $(LAYOUT_DIR)/ruftia_array_wires_magic.spice
	CELL=ruftia_array_wires $(MAGIC) layout/extract.tcl > $(LAYOUT_DIR)/ruftia_array_wires.extract.log 2>&1 || { tail -20 $(LAYOUT_DIR)/ruftia_array_wires.extract.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/array_netlist.py netlist $< > $(LAYOUT_DIR)/ruftia_array.straps

lvs-core: netlists layout
	python3 layout/deck_lvs.py

# signoff's LVS cannot read an isolbox, so the kit's deck runs on every block that holds one
lvs-blocks: netlists layout
	python3 layout/deck_lvs.py
	python3 layout/deck_lvs.py ruftia_outsw build/spice/ruftia_outsw.spice
	python3 layout/deck_lvs.py ruftia_channel $(CHANNEL_SCHEMATICS)
	$(MAKE) lvs-array
	python3 layout/deck_lvs.py ruftia8 spice/ruftia8.spice spice/ruftia_array.spice build/spice/ruftia_ctrl.spice build/spice/ruftia_bias.spice $(CHANNEL_SCHEMATICS)

# the drawn blocks' own configurations, the kit deck where signoff cannot read the isolbox, and the
# macro's small-signal benches on the extracted channel
extract: netlists layout
	@for config in core channel bias inject clamp outsw level; do signoff run signoff/ruftia_$$config.toml || exit 1; done
	$(MAKE) lvs-blocks
	signoff sim $(CONFIG) ac loop noise --samples 0 --out build/signoff/extracted

layout-plot: doc/plots/core_layout.png doc/plots/channel_layout.png doc/plots/tile_layout.png

doc/plots/%_layout.png: $(LAYOUT_DIR)/ruftia_%.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@

doc/plots/tile_layout.png: $(LAYOUT_DIR)/ruftia_array.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@

# the channel is drawn from the blocks' own GDS
$(LAYOUT_DIR)/ruftia_channel.gds: $(foreach block,core inject clamp outsw level,$(LAYOUT_DIR)/ruftia_$(block).gds)

# the array places the drawn channel and generator as they are
$(LAYOUT_DIR)/ruftia_array.gds: $(LAYOUT_DIR)/ruftia_channel.gds $(LAYOUT_DIR)/ruftia_bias.gds

# the kit's deck on the array alone, which also catches the tile's planted fault
lvs-array: netlists layout
	python3 layout/deck_lvs.py ruftia_array spice/ruftia_array.spice build/spice/ruftia_bias.spice $(CHANNEL_SCHEMATICS)

# the wide-line spacings and the tie distance of the kit's rules read for every part of a drawn
# cell, since signoff's DRC passes a gap inside one joined shape and the far end of a long active
RULE_CELLS := $(LAYOUT_CELLS) ruftia8

.PHONY: rules
check: rules

rules: layout tile8
	python3 layout/rules.py $(RULE_CELLS:%=$(LAYOUT_DIR)/%.gds)
