# Trecho: the sample-and-hold's jobs. Every simulation goes through the project's sign-off command
# (`signoff`), which supplies the kit's models, the corners and the cells.
# Simulated time a run (each bench states it too): function 180 ns, sfdr 1.37 us, ramp 1.30 us,
# settle 111 ns, offset 40 ns (x30 mismatch samples), power 100 ns, startup 420 ns, headroom 20 ns,
# loop and noise AC only.

CONFIG  := signoff/trecho.toml
CORNER  ?= typ
PYTHON  ?= python3
BENCHES := function sfdr settle ramp loop offset noise power startup headroom
BLOCKS  := clkgen bootsw flash_load
SIMDIR   = build/signoff/trecho.sim.$@/spec/$@/$(CORNER)

.PHONY: sim test check pending $(BENCHES) $(BLOCKS)

# The main job: the whole circuit at the typical corner with the 63/128 tone; prints the SFDR and
# writes the held output and its spectrum to build/plots/held_output.png.
sim:
	signoff sim $(CONFIG) sfdr --corner typ
	$(PYTHON) -m measure.plot build/signoff/trecho.sim.sfdr/spec/sfdr/typ/tran.txt build/plots/held_output.png --skip 8 --count 128

test:
	$(PYTHON) -m pytest -q tests

# What CI runs: the tests, then the whole sign-off, then the open items.
check: test
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending (figures not met yet and parts not built yet):"
	@cat signoff/pending

# One bench at one corner while designing: make function CORNER=slow_cold
$(BENCHES) $(BLOCKS):
	signoff sim $(CONFIG) $@ --corner $(CORNER)
