CELLS := INV_X1 NAND2_X1 AOI21_X1 FILL
# Cells with a schematic and bench but no layout yet
SCHEMATIC_ONLY := DFFR_X1
PYTHON ?= python3
VENV := .venv
VENV_PY := $(VENV)/bin/python
Z3_DIR ?= $(CURDIR)/$(VENV)/lib/python3.11/site-packages/z3
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
AGMAT := build/engine/agmat
ENUMERATOR := build/engine/agmat-enumerate
export KLAYOUT_PATH

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/agmat12t_site.lef
SCHEMATICS := $(CELLS:%=build/schematic/%.spice) $(SCHEMATIC_ONLY:%=build/schematic/%.spice)
ENGINE_INPUTS := engine/engine.toml engine/rules/sg13g2.json engine/template/agmat12t.json cells/sizing.toml pcell/request.py

# The PDK's own topologies, drawn at drive 1 and Wp/Wn 1.5 from tests/fixtures
KIT_TOPOLOGIES := KIT_INV_1 KIT_INV_4 KIT_NAND2_1

# Test cells solved in stages, from tests/cases/staged, each with its stages left to right, and where
# given the tracks on which its Metal2 also runs across the columns and its trunks
STAGED := BUF_STAGED AND2_STAGED CHAIN6_STAGED CAP8_STAGED TRUNK3_STAGED
STAGES_BUF_STAGED := MN1 MP1;MN2 MP2
STAGES_AND2_STAGED := MN1 MN2 MP1 MP2;MN3 MP3
STAGES_CHAIN6_STAGED := MN1 MP1;MN2 MP2;MN3 MP3;MN4 MP4;MN5 MP5;MN6 MP6
STAGES_CAP8_STAGED := MN1 MN2 MP1 MP2 MN3 MN4 MP3 MP4;MN5 MN6 MP5 MP6
STAGES_TRUNK3_STAGED := MN1 MN2 MP1 MP2;MN3 MP3;MN4 MN5 MP4 MP5
ACROSS_CAP8_STAGED := 1 2 3 7 8 9 10
ACROSS_TRUNK3_STAGED := 1 2 3 7 8 9 10
TRUNKS_TRUNK3_STAGED := S 1 9 10

.PHONY: all venv engine cells schematics views test test-engine test-enumerator test-python test-kit test-staged bench signoff clean
all: engine schematics cells

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

engine: $(AGMAT) $(ENUMERATOR)
$(AGMAT) $(ENUMERATOR) &: $(wildcard engine/src/*) $(wildcard engine/enumerator/*) engine/Makefile | venv
	$(MAKE) -C engine Z3_DIR=$(Z3_DIR)

schematics: $(SCHEMATICS)
build/schematic/%.spice: cells/%.spice $(ENGINE_INPUTS) $(AGMAT)
	@mkdir -p $(dir $@)
	$(PYTHON) pcell/make_view.py schematic $* $@

cells: $(GDS) $(LEF)
build/gds/%.gds build/lef/%.lef: cells/%.spice pcell/agmat_lib.py pcell/draw.py $(ENGINE_INPUTS) $(AGMAT)
	$(KLAYOUT) -zz -r pcell/draw.py -rd cell=$* -rd out=build/gds/$*.gds -rd lef=build/lef/$*.lef

build/lef/agmat12t_site.lef: $(ENGINE_INPUTS) $(AGMAT)
	@mkdir -p $(dir $@)
	$(PYTHON) pcell/make_view.py site-lef $@

# Copies the views just built over the committed ones; signoff's rebuilt check compares the two.
views: cells
	cp $(LEF) views/lef/

# Each stage prints its time, which CI records.
test: test-engine test-enumerator test-python test-kit test-staged signoff

test-engine: engine
	@start=$$(date +%s); $(MAKE) -C engine -j2 test Z3_DIR=$(Z3_DIR) && echo "time: engine tests $$(( $$(date +%s) - start )) s"

# The brute-force enumerator confirms the width of each cell of six transistors or fewer.
ENUMERATED := INV_X1 NAND2_X1 AOI21_X1 STACK3=tests/cases/engine/stack3.spice
test-enumerator: engine
	@start=$$(date +%s); $(VENV_PY) engine/enumerate.py $(ENUMERATED) && echo "time: enumerator $$(( $$(date +%s) - start )) s"

test-python: all
	@start=$$(date +%s); $(VENV_PY) -m pytest -q tests && echo "time: python tests $$(( $$(date +%s) - start )) s"

build/kit/%.gds build/kit/%.lef build/kit/%.spice: tests/fixtures/%.spice pcell/agmat_lib.py pcell/draw.py $(ENGINE_INPUTS) $(AGMAT)
	$(KLAYOUT) -zz -r pcell/draw.py -rd netlist=$< -rd drive=1 -rd ratio=1.5 -rd out=build/kit/$*.gds -rd lef=build/kit/$*.lef -rd schematic=build/kit/$*.spice

# These drawings are no library cells and have no models, so only the drawn checks that need none are run.
test-kit: $(KIT_TOPOLOGIES:%=build/kit/%.gds)
	@start=$$(date +%s); signoff run signoff/kit_topologies.toml --only drc,lvs,lef,abutment && echo "time: kit topologies $$(( $$(date +%s) - start )) s"

signoff: all
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'
	@start=$$(date +%s); signoff run signoff/agmat.toml && echo "time: signoff $$(( $$(date +%s) - start )) s"

build/staged/%.gds build/staged/%.lef build/staged/%.spice: tests/cases/staged/%.spice pcell/agmat_lib.py pcell/draw.py $(ENGINE_INPUTS) $(AGMAT)
	$(KLAYOUT) -zz -r pcell/draw.py -rd netlist=$< -rd stack=1.2 -rd "stages=$(STAGES_$*)" -rd "metal2_across=$(ACROSS_$*)" \
	  -rd "trunks=$(TRUNKS_$*)" -rd out=build/staged/$*.gds -rd lef=build/staged/$*.lef -rd schematic=build/staged/$*.spice

# Drawn in stages and no library cells, so only the drawn checks are run, as on the PDK's topologies.
# The cells are drawn two at a time, one engine each, and their time counts with the checks'.
test-staged: engine
	@start=$$(date +%s); $(MAKE) -j2 $(STAGED:%=build/staged/%.gds) && signoff run signoff/staged_cells.toml --only drc,lvs,lef,abutment && \
	  echo "time: staged cells $$(( $$(date +%s) - start )) s"

bench: engine
	$(PYTHON) engine/bench.py $(CELLS) $(SCHEMATIC_ONLY) \
	  $(foreach c,$(STAGED),"$(c)=tests/cases/staged/$(c).spice@$(STAGES_$(c))@$(ACROSS_$(c))@$(TRUNKS_$(c))")

clean:
	rm -rf build
