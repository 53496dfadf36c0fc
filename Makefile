# jackdiffamp: benches at the typical corner, and the CI checks

# CI's virtual environment, where it has been made, holds matplotlib for the datasheet
PYTHON ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function noise stability settle cmstep offset startup overdrive levelshift wake logic
CORNER ?= tt
JOBS ?= 2
CELLS_DRAWN := jda_ota jda_cmfb jda_bias jda_fbnet jda_levelshift
GDS := $(CELLS_DRAWN:%=build/gds/%.gds)

.PHONY: all sim check test signoff headroom layout latchup crossings extraction datasheet logic flow gainstep

all: sim

# Every bench of the amplifier simulates the drawn cells extracted, so the layouts come first.
sim: $(GDS)
	signoff sim signoff/jackdiffamp.toml $(BENCHES) --corner $(CORNER) -j $(JOBS) --out build/signoff/typical
	@cat build/signoff/typical/spec/table.md

# The gain control logic: its testbench and reset test in Icarus, the OpenROAD flow, and the
# whole amplifier with the logic in d_cosim (15 to 30 minutes a corner)
logic flow:
	signoff sim signoff/jackdiffamp.toml $@
	@cat build/signoff/jackdiffamp.sim.$@/spec/table.md

gainstep: $(GDS)
	signoff sim signoff/jackdiffamp.toml $@ --corner $(CORNER)
	@cat build/signoff/jackdiffamp.sim.$@/spec/table.md

check: test layout latchup signoff

# The gradient test reads the drawn network, so the layouts come first.
test: $(GDS)
	$(PYTHON) -m pytest -q tests

# The kit's PCells load in the Python that ships with KLayout's module, $(PYTHON_EXE).
layout: $(GDS)

# The kit's PCell library writes a preprocessed module under a fixed name in the temporary
# folder and deletes it, so two builds at once (signoff's faults run side by side) break each
# other. Each build gets a temporary folder of its own.
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	@scratch=$$(mktemp -d) && TMPDIR=$$scratch $(PYTHON_EXE) $<; status=$$?; rm -rf $$scratch; exit $$status

# Every part of every N+ area within 20 um of a substrate tie, which the kit's LU.b checks
# only for some part of each transistor
latchup: $(GDS)
	$(PYTHON) tools/latchup.py $(GDS)

headroom:
	$(PYTHON) tools/headroom.py

# Outside CI: extracted capacitance of the drawn cells, recorded in doc/extraction.rst
extraction: $(GDS)
	$(PYTHON) tools/extraction.py

# Outside CI: every bench once at the crossings, recorded in doc/crossings.rst
crossings:
	$(PYTHON) tools/crossings.py

# Outside CI: plots and tables of doc/datasheet.rst from the last whole run of
# signoff/jackdiffamp.toml, which must have been made by signoff run
datasheet:
	$(PYTHON) tools/datasheet.py build/signoff/jackdiffamp

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== pending"; cat signoff/pending
