# bigflip: the tool, the leaf cells, and every test and sign-off run.

SHELL := bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the folder that holds sky130A)
endif
PYTHON_EXE ?= python3
PYTEST ?= build/venv/bin/python -m pytest
SIGNOFF ?= signoff
CORES ?= $(shell nproc)

BIGFLIP := target/release/bigflip
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)

SKY130_LEAVES := bf_mim_unit bf_mim_stack2 bf_switch bf_fbr
SKY130_CELLS := build/cells/sky130
CONFIGS := bigflip_sky130_n4

.PHONY: all tool sizing leaves-sky130 check-ties check-isolation rules characterise test cargo-test pytest signoff clean

all: leaves-sky130 sizing

tool: $(BIGFLIP)

$(BIGFLIP): $(SOURCES)
	cargo build --release --locked
	touch $@

# parameter files and leaf schematics
build/params/sky130.tcl $(SKY130_LEAVES:%=$(SKY130_CELLS)/%.spice) &: kits/sky130.toml $(BIGFLIP)
	$(BIGFLIP) params --kit sky130

# sizing report of the first instance
sizing: build/bigflip_sky130_n4/sizing.json

build/bigflip_sky130_n4/sizing.json: kits/sky130.toml tests/cases/piezo_180p.toml $(BIGFLIP)
	$(BIGFLIP) size --kit sky130 --case tests/cases/piezo_180p.toml --stages 4

# leaf layouts
$(SKY130_CELLS)/bf_mim_unit.gds $(SKY130_CELLS)/bf_mim_stack2.gds: cells/sky130/mim.tcl

# Magic exits 0 after a Tcl error in a script, so the GDS is removed first and its presence
# is the verdict.
$(SKY130_CELLS)/%.gds: cells/sky130/%.tcl build/params/sky130.tcl
	rm -f $@
	cd $(SKY130_CELLS) && BF_PARAMS=$(CURDIR)/build/params/sky130.tcl \
	  $(MAGIC) $(CURDIR)/$< </dev/null >$*.magic.log 2>&1 || true
	test -s $@ || { tail -n 20 $(SKY130_CELLS)/$*.magic.log; echo "make: $@ was not written"; exit 1; }

leaves-sky130: $(SKY130_LEAVES:%=$(SKY130_CELLS)/%.gds) $(SKY130_LEAVES:%=$(SKY130_CELLS)/%.spice)

# the project's own layout rules
check-ties: $(SKY130_CELLS)/bf_switch.gds
	$(PYTHON_EXE) rules/tie_rule.py --gds $< --cell bf_switch --kit kits/sky130.toml

check-isolation: $(SKY130_CELLS)/bf_fbr.gds
	$(PYTHON_EXE) rules/isolation_rule.py --gds $< --cell bf_fbr

rules: check-ties check-isolation

# extracted leaf cells and their characterisation
EXTRACTED := build/extracted
$(EXTRACTED)/%.spice: $(SKY130_CELLS)/%.gds $(SKY130_CELLS)/%.spice
	$(SIGNOFF) extract signoff/bigflip_sky130_n4.toml $*

characterise: $(EXTRACTED)/bf_switch.spice $(EXTRACTED)/bf_fbr.spice
	python3 benches/switch/characterise.py $(EXTRACTED)/bf_switch.spice
	python3 benches/fbr/diode_drop.py --netlist $(EXTRACTED)/bf_fbr.spice

# tests and sign-off
test:
	@for target in cargo-test rules pytest signoff; do \
	  start=$$SECONDS; \
	  $(MAKE) --no-print-directory $$target || exit 1; \
	  echo "make test: $$target took $$((SECONDS - start)) s"; \
	done

cargo-test:
	cargo test --release --locked

pytest: all $(EXTRACTED)/bf_switch.spice $(EXTRACTED)/bf_fbr.spice
	$(PYTEST) -q tests

# Configurations run side by side, each with its share of the cores.
signoff: all
	@share=$$(( $(CORES) / $(words $(CONFIGS)) )); [ $$share -ge 1 ] || share=1; \
	status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run signoff/$$config.toml -j $$share > build/signoff-$$config.txt 2>&1 & \
	done; \
	for job in $$(jobs -p); do wait $$job || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff-$$config.txt; done; \
	for config in $(CONFIGS); do \
	  tail -n 1 build/signoff-$$config.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build target
