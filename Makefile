PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
JOBS ?= 2
CELLS := ib_nand6_1 ib_aoi222_1 ib_oai222_1 ib_ao2222_2
CELL ?=
CORNERS := typ_1p20V_27C slow_1p08V_125C
QUALIFICATION_CORNERS := fast_1p32V_m40C slow_1p08V_150C
GRID ?= 4
FAST_GRID ?= 4

.PHONY: all library venv rules gds check lef absence extract liberty lib corners specify greedy compositions datasheet-pages datasheets test signoff clean

all: library

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# RULE TABLE
rules: venv
	$(PYTHON) tools/make_rules.py --output build/rules/sg13g2_rules.json
	cmp build/rules/sg13g2_rules.json rules/sg13g2_rules.json || \
		{ echo "rules/sg13g2_rules.json differs from the kit's values: run make update-rules"; exit 1; }

update-rules: venv
	$(PYTHON) tools/make_rules.py --output rules/sg13g2_rules.json

# LAYOUT
gds: venv
	@test -n "$(CELL)" || { echo "make gds CELL=NAME"; exit 2; }
	$(PYTHON) -m ibgen $(CELL) --jobs 1 --lef build/lef

library: rules absence
	$(PYTHON) -m ibgen $(CELLS) --jobs $(JOBS) --lef build/lef
	$(MAKE) check
	$(MAKE) liberty
	$(MAKE) datasheet-pages

check: venv
	@status=0; for cell in $(CELLS); do \
		$(PYTHON) -m ibcheck --rules rules/sg13g2_rules.json --cdl cells/$$cell.cdl build/gds/$$cell.gds || status=1; \
	done; exit $$status

lef:
	cp build/lef/*.lef lef/

absence: venv
	$(PYTHON) tools/absence.py $(addprefix cells/,$(addsuffix .toml,$(CELLS)))

# CHARACTERISATION
extract:
	signoff extract signoff/ibcells.toml $(CELLS)

liberty: venv extract
	@for corner in $(CORNERS); do \
		$(PYTHON) -m ibchar --corner $$corner --grid $(GRID) --fast-grid $(FAST_GRID) --jobs $(JOBS) \
			--output build/lib/ibcells_$$corner.lib $(CELLS) || exit 1; \
	done

lib:
	cp $(foreach corner,$(CORNERS),build/lib/ibcells_$(corner).lib) lib/

corners: library
	@for corner in $(QUALIFICATION_CORNERS); do \
		$(PYTHON) -m ibchar --corner $$corner --grid $(GRID) --fast-grid $(FAST_GRID) --jobs $(JOBS) \
			--output build/qualification/ibcells_$$corner.lib $(CELLS) || exit 1; \
	done
	signoff run signoff/ibcells_qual.toml

# AREA STUDY
# The greedy baseline against the committed LEF of the solver's placements
greedy: venv
	$(PYTHON) tools/greedy_study.py $(CELLS) --solver-lef lef --jobs $(JOBS)

# KIT COMPOSITIONS
compositions: venv
	$(PYTHON) tools/composition.py $(CELLS) --output build/compositions

# DATASHEETS
# Pages are written under build/ by every library build and copied into doc/ only here.
datasheet-pages: venv compositions
	$(PYTHON) tools/datasheet.py $(CELLS) --compositions build/compositions --gds build/gds --output build/datasheets

datasheets: datasheet-pages
	mkdir -p doc/datasheets
	cp build/datasheets/*.rst build/datasheets/*.png doc/datasheets/

# VERILOG MODELS
specify: venv
	$(PYTHON) tools/specify.py --liberty lib/ibcells_typ_1p20V_27C.lib $(addprefix cells/,$(addsuffix .v,$(CELLS)))

# TESTS AND SIGN-OFF
test: venv
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/ibcells.toml

clean:
	rm -rf build
