# bigflip: the tool, the leaf cells, and every test and sign-off run.

SHELL := bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the folder that holds sky130A and ihp-sg13g2)
endif
PYTHON_EXE ?= python3
VENV_PYTHON ?= build/venv/bin/python
PYTEST ?= $(VENV_PYTHON) -m pytest
SIGNOFF ?= signoff
OPENVAF ?= openvaf
CORES ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

BIGFLIP := target/release/bigflip
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)

SKY130_LEAVES := bf_mim_unit bf_mim_stack2 bf_switch bf_fbr
SKY130_CELLS := build/cells/sky130
SG13G2_LEAVES := bf_mim_unit bf_switch bf_mim_stack2 bf_fbr
SG13G2_CELLS := build/cells/sg13g2
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIGS := bigflip_sky130_n4 bigflip_sky130_n8 bigflip_sg13g2_n4 bigflip_sky130_stack bigflip_cutoff_sky130
PIEZO_CASE := tests/cases/piezo_180p.toml
SKY130_INSTANCES := $(foreach n,1 2 4 8,bigflip_sky130_n$(n))
leaf_files_sky130 := $(SKY130_LEAVES:%=$(SKY130_CELLS)/%.gds) $(SKY130_LEAVES:%=$(SKY130_CELLS)/%.spice)
leaf_files_sg13g2 := $(SG13G2_LEAVES:%=$(SG13G2_CELLS)/%.gds) $(SG13G2_LEAVES:%=$(SG13G2_CELLS)/%.spice)

.PHONY: all tool sizing symbols sg13g2 leaves-sky130 leaves-sg13g2 check-ties check-isolation check-isolation-sg13g2 rules characterise sim sweep teng test cargo-test pytest signoff check-power-model check-stack check-fingers \
	views check-model datasheets check-datasheets budget clean \
	$(SKY130_INSTANCES) bigflip_sky130_stack bigflip_sg13g2_n4

all: bigflip_sky130_n4 bigflip_sky130_n8 bigflip_sky130_stack sg13g2

tool: $(BIGFLIP)

$(BIGFLIP): $(SOURCES)
	cargo build --release --locked
	touch $@

# parameter files and leaf schematics
build/params/sky130.tcl $(SKY130_LEAVES:%=$(SKY130_CELLS)/%.spice) &: kits/sky130.toml $(BIGFLIP)
	$(BIGFLIP) params --kit sky130

build/params/sg13g2.py $(SG13G2_LEAVES:%=$(SG13G2_CELLS)/%.spice) &: kits/sg13g2.toml $(BIGFLIP)
	$(BIGFLIP) params --kit sg13g2

# sizing report of the first instance
sizing: build/bigflip_sky130_n4/sizing.json

# leaf layouts
$(SKY130_CELLS)/bf_mim_unit.gds $(SKY130_CELLS)/bf_mim_stack2.gds: cells/sky130/mim.tcl

# Magic exits 0 after a Tcl error in a script, so the GDS is removed first and its presence
# is the verdict. Magic also stamps the file with the time it was written, which cells/gds_dates.py
# fixes, so that one drawing gives one file and the sign-off report's input hashes repeat.
$(SKY130_CELLS)/%.gds: cells/sky130/%.tcl build/params/sky130.tcl cells/gds_dates.py
	rm -f $@
	cd $(SKY130_CELLS) && BF_PARAMS=$(CURDIR)/build/params/sky130.tcl \
	  $(MAGIC) $(CURDIR)/$< </dev/null >$*.magic.log 2>&1 || true
	test -s $@ || { tail -n 20 $(SKY130_CELLS)/$*.magic.log; echo "make: $@ was not written"; exit 1; }
	$(PYTHON_EXE) cells/gds_dates.py $@

leaves-sky130: $(leaf_files_sky130) $(SKY130_CELLS)/bf_cutoff.gds

# KLayout leaf layouts: each script writes its cell to $(out), which make renames once it exists.
# The kit's PCell library writes its modules to files of fixed names in the temporary folder and
# deletes them once loaded, so KLayout runs side by side delete each other's files. Each cell
# therefore gets a temporary folder of its own. KLayout stamps the time as Magic does, and without
# its stamp it writes a date of all zeros that gds21 refuses, so cells/gds_dates.py fixes it here too.
$(SG13G2_CELLS)/%.gds: cells/sg13g2/%.py cells/sg13g2/pcells.py build/params/sg13g2.py cells/gds_dates.py
	mkdir -p $(SG13G2_CELLS) build/tmp/$*
	rm -f $@ $@.part
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -r $< -rd params=$(CURDIR)/build/params/sg13g2.py -rd out=$(CURDIR)/$@.part \
	  >$(SG13G2_CELLS)/$*.klayout.log 2>&1 || { tail -n 20 $(SG13G2_CELLS)/$*.klayout.log; exit 1; }
	test -s $@.part || { tail -n 20 $(SG13G2_CELLS)/$*.klayout.log; echo "make: $@ was not written"; exit 1; }
	$(PYTHON_EXE) cells/gds_dates.py $@.part
	mv $@.part $@

# the metal-finger test cell of the SG13G2 capacitor study, and the unit's fingers
$(SG13G2_CELLS)/bf_finger_test.gds $(SG13G2_CELLS)/bf_mim_unit.gds $(SG13G2_CELLS)/bf_mim_stack2.gds: cells/sg13g2/fingers.py

# the rectifier and the rectifier study's isolation test cell share their diode drawing
$(SG13G2_CELLS)/bf_fbr.gds $(SG13G2_CELLS)/bf_isolation_test.gds: cells/sg13g2/diodes.py

leaves-sg13g2: $(leaf_files_sg13g2) $(SG13G2_CELLS)/bf_finger_test.gds $(SG13G2_CELLS)/bf_isolation_test.gds

# one instance: sizing, netlist, symbol, top cell and LEF, merged GDS
# $(1) instance, $(2) kit, $(3) stages, $(4) case file
define instance
$(1): build/$(1)/sizing.json build/$(1)/$(1).spice build/$(1)/signal_nets.txt build/$(1)/$(1).sym build/$(1)/$(1).lef build/gds/$(1).gds

build/$(1)/sizing.json: kits/$(2).toml $(4) $(BIGFLIP)
	$(BIGFLIP) size --kit $(2) --case $(4) --stages $(3)

build/$(1)/$(1).spice build/$(1)/signal_nets.txt &: kits/$(2).toml $(4) $(BIGFLIP)
	$(BIGFLIP) netlist --kit $(2) --case $(4) --stages $(3)

build/$(1)/$(1).sym: kits/$(2).toml $(4) $(BIGFLIP)
	$(BIGFLIP) symbol --kit $(2) --case $(4) --stages $(3)

build/$(1)/$(1)_top.gds build/$(1)/$(1).lef &: kits/$(2).toml $(4) $(BIGFLIP) $(leaf_files_$(2))
	$(BIGFLIP) tile --kit $(2) --case $(4) --stages $(3)

build/gds/$(1).gds: build/$(1)/$(1)_top.gds cells/merge.py $(leaf_files_$(2))
	$(PYTHON_EXE) cells/merge.py --top build/$(1)/$(1)_top.gds --leaves build/cells/$(2) --out $$@
endef
$(foreach n,1 2 4 8,$(eval $(call instance,bigflip_sky130_n$(n),sky130,$(n),$(PIEZO_CASE))))
$(eval $(call instance,bigflip_sky130_stack,sky130,4,tests/cases/stack_9v.toml))

$(eval $(call instance,bigflip_sg13g2_n4,sg13g2,4,$(PIEZO_CASE)))

# xschem symbols of the hand-over instances
HANDOVER := bigflip_sky130_n4 bigflip_sky130_n8 bigflip_sg13g2_n4 bigflip_sky130_stack
symbols: $(foreach instance,$(HANDOVER),build/$(instance)/$(instance).sym)

# Verilog-A models of the measured instances: cards.py characterises both kits' extracted switch
# and rectifier cells and writes every instance's model and corner cards in one run.
MODEL_INSTANCES := bigflip_sky130_n4 bigflip_sky130_n8 bigflip_sg13g2_n4
MODEL_VIEWS := $(foreach cell,$(MODEL_INSTANCES),build/$(cell)/$(cell).va build/$(cell)/$(cell).cards)
MODEL_OSDI := $(foreach cell,$(MODEL_INSTANCES),build/$(cell)/$(cell).osdi)

# the SG13G2 instance, and the study cells drawn with its leaves
sg13g2: bigflip_sg13g2_n4 leaves-sg13g2

# the project's own layout rules
.PHONY: check-ties-sky130 check-ties-sg13g2
check-ties: check-ties-sky130 check-ties-sg13g2

check-ties-sky130: $(SKY130_CELLS)/bf_switch.gds $(SKY130_CELLS)/bf_cutoff.gds
	$(PYTHON_EXE) rules/tie_rule.py --gds $(SKY130_CELLS)/bf_switch.gds --cell bf_switch --kit kits/sky130.toml
	$(PYTHON_EXE) rules/tie_rule.py --gds $(SKY130_CELLS)/bf_cutoff.gds --cell bf_cutoff --kit kits/sky130.toml

check-ties-sg13g2: $(SG13G2_CELLS)/bf_switch.gds
	$(PYTHON_EXE) rules/tie_rule.py --gds $< --cell bf_switch --kit kits/sg13g2.toml

check-isolation: $(SKY130_CELLS)/bf_fbr.gds
	$(PYTHON_EXE) rules/isolation_rule.py --gds $< --cell bf_fbr

check-isolation-sg13g2: $(SG13G2_CELLS)/bf_fbr.gds
	$(PYTHON_EXE) rules/isolation_rule.py --gds $< --cell bf_fbr --kit sg13g2

rules: check-ties check-isolation check-isolation-sg13g2

# extracted leaf cells and their characterisation
EXTRACTED := build/extracted
$(EXTRACTED)/%.spice: $(SKY130_CELLS)/%.gds $(SKY130_CELLS)/%.spice
	$(SIGNOFF) extract signoff/bigflip_sky130_n4.toml $*

$(EXTRACTED)/bigflip_sky130_n4.spice: build/gds/bigflip_sky130_n4.gds build/bigflip_sky130_n4/bigflip_sky130_n4.spice
	$(SIGNOFF) extract signoff/bigflip_sky130_n4.toml bigflip_sky130_n4

$(EXTRACTED)/bigflip_sky130_n8.spice: build/gds/bigflip_sky130_n8.gds build/bigflip_sky130_n8/bigflip_sky130_n8.spice
	$(SIGNOFF) extract signoff/bigflip_sky130_n8.toml bigflip_sky130_n8

$(EXTRACTED)/bigflip_sky130_stack.spice: build/gds/bigflip_sky130_stack.gds build/bigflip_sky130_stack/bigflip_sky130_stack.spice
	$(SIGNOFF) extract signoff/bigflip_sky130_stack.toml bigflip_sky130_stack

# Magic sizes an SG13G2 dantenna in an isolated p-well by the whole p-well, so the rectifier's
# extracted netlist is the project's own: signoff's extraction with those diodes at their drawn size.
$(EXTRACTED)/sg13g2/bf_fbr.spice: $(SG13G2_CELLS)/bf_fbr.gds $(SG13G2_CELLS)/bf_fbr.spice cells/sg13g2/own_extraction.py
	$(PYTHON_EXE) cells/sg13g2/own_extraction.py --cell bf_fbr --gds $< --schematic $(SG13G2_CELLS)/bf_fbr.spice --out $@

$(EXTRACTED)/sg13g2/bigflip_sg13g2_n4.spice: build/gds/bigflip_sg13g2_n4.gds build/bigflip_sg13g2_n4/bigflip_sg13g2_n4.spice \
	$(SG13G2_CELLS)/bf_fbr.spice cells/sg13g2/own_extraction.py
	$(PYTHON_EXE) cells/sg13g2/own_extraction.py --cell bigflip_sg13g2_n4 --gds $< \
	  --schematic build/bigflip_sg13g2_n4/bigflip_sg13g2_n4.spice --out $@

# SG13G2 extractions go to a folder of their own, since the leaf cells share their names.
$(EXTRACTED)/sg13g2/%.spice: $(SG13G2_CELLS)/%.gds $(SG13G2_CELLS)/%.spice
	$(SIGNOFF) extract signoff/bigflip_sg13g2_n4.toml $* --to $(EXTRACTED)/sg13g2 --out build/signoff-extract/sg13g2

$(MODEL_VIEWS) &: benches/model/cards.py benches/model/card.sp benches/ngspice_run.py kits/sky130.toml kits/sg13g2.toml \
	$(foreach cell,$(MODEL_INSTANCES),signoff/$(cell).limits.toml build/$(cell)/sizing.json) \
	$(EXTRACTED)/bf_switch.spice $(EXTRACTED)/bf_fbr.spice $(EXTRACTED)/sg13g2/bf_switch.spice $(EXTRACTED)/sg13g2/bf_fbr.spice \
	$(EXTRACTED)/bigflip_sky130_n4.spice $(EXTRACTED)/bigflip_sky130_n8.spice $(EXTRACTED)/sg13g2/bigflip_sg13g2_n4.spice
	$(PYTHON_EXE) benches/model/cards.py --jobs $(CORES)

build/%.osdi: build/%.va
	$(OPENVAF) $< -o $@

# the models, their symbols, and one power-bench period on each model against its extracted netlist
views: $(MODEL_OSDI) symbols $(foreach cell,$(MODEL_INSTANCES),build/$(cell)/signal_nets.txt)
	$(PYTHON_EXE) benches/model/speed.py

characterise: $(EXTRACTED)/bf_switch.spice $(EXTRACTED)/bf_fbr.spice $(EXTRACTED)/sg13g2/bf_switch.spice
	python3 benches/switch/characterise.py $(EXTRACTED)/bf_switch.spice
	python3 benches/switch/characterise.py --kit sg13g2 $(EXTRACTED)/sg13g2/bf_switch.spice
	python3 benches/fbr/diode_drop.py --netlist $(EXTRACTED)/bf_fbr.spice

# one block bench alone on the extracted instance, outside signoff: make sim BENCH=leak CORNER=ss_hot
BENCH ?= flip
CORNER ?= tt
sim: $(EXTRACTED)/bigflip_sky130_n4.spice $(EXTRACTED)/bf_fbr.spice
	python3 benches/$(BENCH).py --cell bigflip_sky130_n4 --corner $(CORNER)

# the tool against ngspice over N = 1, 2, 4 and 8 at schematic level, as pytest runs it
sweep: $(BIGFLIP) $(EXTRACTED)/sg13g2/bf_mim_unit.spice $(EXTRACTED)/sg13g2/bf_switch.spice
	python3 benches/sweep.py --jobs $(CORES)

# the triboelectric bench on the extracted bigflip_sky130_n4 at tt, outside CI
teng: $(EXTRACTED)/bigflip_sky130_n4.spice build/bigflip_sky130_n4/sizing.json
	python3 benches/teng.py --cell bigflip_sky130_n4 --jobs $(CORES)

# tests and sign-off
test:
	@for target in cargo-test rules pytest signoff check-power-model check-stack check-fingers check-model views check-datasheets budget; do \
	  start=$$SECONDS; \
	  $(MAKE) --no-print-directory $$target || exit 1; \
	  echo "make test: $$target took $$((SECONDS - start)) s"; \
	done

cargo-test:
	cargo test --release --locked

pytest: all $(EXTRACTED)/bf_switch.spice $(EXTRACTED)/bf_fbr.spice $(EXTRACTED)/bigflip_sky130_n4.spice \
	$(EXTRACTED)/bigflip_sky130_stack.spice $(EXTRACTED)/bf_mim_unit.spice $(EXTRACTED)/sg13g2/bf_mim_unit.spice \
	$(EXTRACTED)/sg13g2/bf_switch.spice $(EXTRACTED)/sg13g2/bf_fbr.spice $(EXTRACTED)/sg13g2/bigflip_sg13g2_n4.spice
	SWEEP_JOBS=$(CORES) $(PYTEST) -q tests --ignore=tests/views --ignore=tests/datasheets

# The stacked bank's rows on its extracted netlist less Magic's met4-over-met3 term inside each MiM
check-stack: $(EXTRACTED)/bigflip_sky130_stack.spice build/bigflip_sky130_stack/sizing.json
	python3 benches/stack_check.py

# The SG13G2 rows with the flying capacitors' fingers at their field value
check-fingers: $(EXTRACTED)/sg13g2/bigflip_sg13g2_n4.spice $(EXTRACTED)/sg13g2/bf_fbr.spice \
	build/bigflip_sg13g2_n4/sizing.json
	python3 benches/finger_check.py --jobs $(CORES)

# The Verilog-A models against the sign-off runs and the finger check, at every corner
check-model: $(MODEL_OSDI)
	$(PYTEST) -q --tb=short tests/views

# The model's bias-flip power against the power bench of the last sign-off run, at tt
check-power-model: $(BIGFLIP)
	python3 benches/power_model.py --config bigflip_sky130_n4
	python3 benches/power_model.py --config bigflip_sky130_n8

# Configurations run side by side. Each gets a share of the cores in proportion to its
# CPU-minutes in the architecture's budget, rounded, and at least one.
CONFIG_MINUTES := bigflip_sky130_n4:40 bigflip_sky130_n8:25 bigflip_sg13g2_n4:25 bigflip_sky130_stack:10 bigflip_cutoff_sky130:10
# bigflip_sg13g2_n4 is signed off on the project's own extractions of bf_fbr and the instance.
signoff: all $(SKY130_CELLS)/bf_cutoff.gds $(EXTRACTED)/sg13g2/bf_fbr.spice $(EXTRACTED)/sg13g2/bigflip_sg13g2_n4.spice $(MODEL_VIEWS)
	@total=0; for entry in $(CONFIG_MINUTES); do total=$$((total + $${entry#*:})); done; \
	status=0; \
	for config in $(CONFIGS); do \
	  minutes=; for entry in $(CONFIG_MINUTES); do [ "$${entry%%:*}" = $$config ] && minutes=$${entry#*:}; done; \
	  [ -n "$$minutes" ] || { echo "make signoff: $$config has no entry in CONFIG_MINUTES"; exit 1; }; \
	  share=$$(( ($(CORES) * minutes + total / 2) / total )); [ $$share -ge 1 ] || share=1; \
	  echo "make signoff: $$config with -j $$share"; \
	  $(SIGNOFF) run signoff/$$config.toml -j $$share > build/signoff-$$config.txt 2>&1 & \
	done; \
	for job in $$(jobs -p); do wait $$job || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff-$$config.txt; done; \
	for config in $(CONFIGS); do \
	  tail -n 1 build/signoff-$$config.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

# The datasheet of each hand-over instance and its plots, from the sign-off runs, the own checks, the
# model check, make views and the sweep that make test leaves in build/
datasheets: $(BIGFLIP)
	$(VENV_PYTHON) views/datasheet.py

# The committed datasheets and plots against the ones the build gives, after every run they read
check-datasheets: $(BIGFLIP)
	$(PYTEST) -q tests/datasheets

# ngspice CPU time per bench and corner of the last sign-off runs
budget:
	@for config in $(CONFIGS); do python3 benches/budget.py $$config || exit 1; done

clean:
	rm -rf build target
