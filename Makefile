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
CORES ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

BIGFLIP := target/release/bigflip
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)

SKY130_LEAVES := bf_mim_unit bf_mim_stack2 bf_switch bf_fbr
SKY130_CELLS := build/cells/sky130
CONFIGS := bigflip_sky130_n4
PIEZO_CASE := tests/cases/piezo_180p.toml
SKY130_INSTANCES := $(foreach n,1 2 4 8,bigflip_sky130_n$(n))
leaf_files_sky130 := $(SKY130_LEAVES:%=$(SKY130_CELLS)/%.gds) $(SKY130_LEAVES:%=$(SKY130_CELLS)/%.spice)

.PHONY: all tool sizing leaves-sky130 check-ties check-isolation rules characterise sim test cargo-test pytest signoff clean \
	$(SKY130_INSTANCES)

all: bigflip_sky130_n4

tool: $(BIGFLIP)

$(BIGFLIP): $(SOURCES)
	cargo build --release --locked
	touch $@

# parameter files and leaf schematics
build/params/sky130.tcl $(SKY130_LEAVES:%=$(SKY130_CELLS)/%.spice) &: kits/sky130.toml $(BIGFLIP)
	$(BIGFLIP) params --kit sky130

# sizing report of the first instance
sizing: build/bigflip_sky130_n4/sizing.json

# leaf layouts
$(SKY130_CELLS)/bf_mim_unit.gds $(SKY130_CELLS)/bf_mim_stack2.gds: cells/sky130/mim.tcl

# Magic exits 0 after a Tcl error in a script, so the GDS is removed first and its presence
# is the verdict.
$(SKY130_CELLS)/%.gds: cells/sky130/%.tcl build/params/sky130.tcl
	rm -f $@
	cd $(SKY130_CELLS) && BF_PARAMS=$(CURDIR)/build/params/sky130.tcl \
	  $(MAGIC) $(CURDIR)/$< </dev/null >$*.magic.log 2>&1 || true
	test -s $@ || { tail -n 20 $(SKY130_CELLS)/$*.magic.log; echo "make: $@ was not written"; exit 1; }

leaves-sky130: $(leaf_files_sky130)

# one instance: sizing, netlist, top cell and LEF, merged GDS
# $(1) instance, $(2) kit, $(3) stages, $(4) case file
define instance
$(1): build/$(1)/sizing.json build/$(1)/$(1).spice build/$(1)/$(1).lef build/gds/$(1).gds

build/$(1)/sizing.json: kits/$(2).toml $(4) $(BIGFLIP)
	$(BIGFLIP) size --kit $(2) --case $(4) --stages $(3)

build/$(1)/$(1).spice: kits/$(2).toml $(4) $(BIGFLIP)
	$(BIGFLIP) netlist --kit $(2) --case $(4) --stages $(3)

build/$(1)/$(1)_top.gds build/$(1)/$(1).lef &: kits/$(2).toml $(4) $(BIGFLIP) $(leaf_files_$(2))
	$(BIGFLIP) tile --kit $(2) --case $(4) --stages $(3)

build/gds/$(1).gds: build/$(1)/$(1)_top.gds cells/merge.py $(leaf_files_$(2))
	$(PYTHON_EXE) cells/merge.py --top build/$(1)/$(1)_top.gds --leaves build/cells/$(2) --out $$@
endef
$(foreach n,1 2 4 8,$(eval $(call instance,bigflip_sky130_n$(n),sky130,$(n),$(PIEZO_CASE))))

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

$(EXTRACTED)/bigflip_sky130_n4.spice: build/gds/bigflip_sky130_n4.gds build/bigflip_sky130_n4/bigflip_sky130_n4.spice
	$(SIGNOFF) extract signoff/bigflip_sky130_n4.toml bigflip_sky130_n4

characterise: $(EXTRACTED)/bf_switch.spice $(EXTRACTED)/bf_fbr.spice
	python3 benches/switch/characterise.py $(EXTRACTED)/bf_switch.spice
	python3 benches/fbr/diode_drop.py --netlist $(EXTRACTED)/bf_fbr.spice

# one block bench alone on the extracted instance, outside signoff: make sim BENCH=leak CORNER=ss_hot
BENCH ?= flip
CORNER ?= tt
sim: $(EXTRACTED)/bigflip_sky130_n4.spice
	python3 benches/$(BENCH).py --cell bigflip_sky130_n4 --corner $(CORNER)

# tests and sign-off
test:
	@for target in cargo-test rules pytest signoff; do \
	  start=$$SECONDS; \
	  $(MAKE) --no-print-directory $$target || exit 1; \
	  echo "make test: $$target took $$((SECONDS - start)) s"; \
	done

cargo-test:
	cargo test --release --locked

pytest: all $(EXTRACTED)/bf_switch.spice $(EXTRACTED)/bf_fbr.spice $(EXTRACTED)/bigflip_sky130_n4.spice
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
