# Trecho: the sample-and-hold's jobs. Every simulation goes through the project's sign-off command
# (`signoff`), which supplies the kit's models, the corners and the cells.

CONFIG     := signoff/trecho.toml
CONFIGS    := signoff/trecho.toml signoff/trecho_core.toml signoff/trecho_schematic.toml signoff/trecho_crossing.toml
CORNER     ?= typ
PYTHON     ?= python3
KLAYOUT    ?= klayout
BENCHES    := function sfdr settle ramp loop offset noise power startup cmstep model standby latebias wake
IBIAS      := 42.5u,57.5u
SCHEMATIC  := headroom clkgen bootsw flash_load
GDS        := build/gds/trecho_core.gds

.PHONY: sim test layout picture extract rules check cpu pending crossings levels datasheet ibias $(BENCHES) $(SCHEMATIC)

# Run the whole circuit at typical with the 63/128 tone; plot the held output and its spectrum
sim: extract
	signoff sim $(CONFIG) sfdr --corner typ
	$(PYTHON) -m measure.plot build/signoff/trecho.sim.sfdr/spec/sfdr/typ/tran.txt build/plots/held_output.png --skip 8 --count 128

test:
	$(PYTHON) -m pytest -q tests

# Draw the core from its script
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/trecho_core.py

# Draw the layout's picture for the documents (doc/trecho_core_layout.png, committed)
picture: layout
	$(KLAYOUT) -zz -r layout/picture.py

# Extract the core with Magic (through signoff) and merge each instance's fingers into one device
extract: layout
	signoff extract -D merged= signoff/trecho_core.toml trecho_core --to build/magic
	mkdir -p build/extracted
	$(PYTHON) layout/merge_fingers.py build/magic/trecho_core.spice spice build/extracted/trecho_core_merged.spice

# Check the project's own two kit rules on the drawn core
rules: layout
	$(PYTHON) layout/rule_check.py $(GDS) trecho_core

# What CI runs: tests, layout and own rules, every configuration, CPU times, open items
check: test rules extract
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory cpu; $(MAKE) --no-print-directory pending; exit $$status

cpu:
	$(PYTHON) -m measure.cpu $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))

pending:
	@echo "signoff/pending (figures not met yet and parts not built yet):"
	@cat signoff/pending

# Write the model's level bench (benches/model/levels.sp) again from its writer
levels:
	$(PYTHON) -m model.levels

# Draw the datasheet's curves (doc/datasheet_*.png, committed) from the last `make check` run
datasheet:
	$(PYTHON) -m measure.datasheet build/signoff/trecho doc

# Run each block's shortest bench at the crossings of the ranges, outside CI
crossings:
	signoff run crossings/trecho_crossings.toml

# Run one bench at one corner while designing: make function CORNER=slow_cold
$(BENCHES): extract
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run the function bench with ibias 15 % under and over its nominal 50 uA (design notes, no row)
ibias: extract
	signoff sim $(CONFIG) function --corner $(CORNER) --at ibias=$(IBIAS) -j 2

$(SCHEMATIC):
	signoff sim signoff/trecho_schematic.toml $@ --corner $(CORNER)
