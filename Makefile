PYTHON ?= python3
PIP = $(PYTHON) -m pip install --quiet --root-user-action=ignore

# The cell list is read from meso/build.py without importing it, so that
# make clean and make deps work before klayout is installed.
CELLS := $(shell $(PYTHON) -c 'import ast; tree = ast.parse(open("meso/build.py").read()); print(*next(ast.literal_eval(node.value) for node in tree.body if isinstance(node, ast.Assign) and getattr(node.targets[0], "id", "") == "CELLS"))')
ifeq ($(strip $(CELLS)),)
$(error no cell list found in meso/build.py)
endif

GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
SOURCES = $(addprefix meso/,template.py device.py magic.py pcell.py draw.py lef.py build.py) rules/hardening.toml block/tracks.tcl

# Liberty files by corner, named as the locked limits name them; the first corner is the typical one.
LIBRARIES := $(shell $(PYTHON) -c 'from meso.characterise import corners, library_name; print(*(library_name(corner) for corner in corners()))')
ifeq ($(strip $(LIBRARIES)),)
$(error no corners found in signoff/meso.limits.toml)
endif
LIBS = $(LIBRARIES:%=build/lib/%.lib)
TYPICAL = build/lib/$(firstword $(LIBRARIES)).lib
VERILOG = $(CELLS:%=build/verilog/%.v)
KIT_CELLS = sg13g2_inv_1 sg13g2_inv_4 sg13g2_buf_4 sg13g2_nor2b_1 sg13g2_LevelUp
KIT_EXTRACTED = sg13g2_inv_1 sg13g2_inv_4 sg13g2_buf_4 sg13g2_nor2b_1
DEPS = build/packages
TEST_DEPS = build/test-packages

REQUIRES = $(shell $(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(*(repr(name) for name in project["dependencies"]))')
TEST_REQUIRES = $(shell $(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(*(repr(name) for name in project["optional-dependencies"]["test"]))')

.PHONY: all library site models block check deps test-deps views compare pin-access clean
.DELETE_ON_ERROR:

all: library site models block

# LIBRARY
library: $(GDS) $(LEF)

.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: $$(wildcard cells/$$*/layout.py) $(SOURCES) | $(DEPS)
	$(PYTHON) -m meso.build $*

site: | $(DEPS)
	$(PYTHON) -c 'from pathlib import Path; from meso.lef import write_site; write_site(Path("build/lef/meso_site.lef"))'

# CHARACTERISATION
# signoff extract writes the flat netlist that signoff's own model checks simulate.
models: $(LIBS) $(VERILOG)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl signoff/meso.toml
	signoff extract signoff/meso.toml $*

build/char/done: $(EXTRACTED) meso/characterise.py meso/liberty.py signoff/meso.limits.toml $(LEF) | $(DEPS)
	$(PYTHON) -m meso.characterise $(CELLS)
	touch $@

build/lib/%.lib: build/char/done meso/liberty.py
	@mkdir -p $(@D)
	$(PYTHON) -m meso.liberty --out $@ $(CELLS:%=build/char/$(word 3,$(subst _, ,$*))/%.json)

$(VERILOG) &: $(TYPICAL) meso/verilog.py
	@mkdir -p build/verilog
	$(PYTHON) -m meso.verilog --lib $(TYPICAL) --out build/verilog $(CELLS)

# ROUTED BLOCK
# The flow reads the committed LEF files and the typical Liberty file, which a
# user of the library gets; the pin access checker judges those LEF files first.
BLOCK_SOURCES = block/flow.tcl block/place_shifters.tcl block/meso_block.v block/meso_block.sdc block/tracks.tcl \
	lef/meso_site.lef $(CELLS:%=lef/%.lef) lib/$(firstword $(LIBRARIES)).lib meso/access.py

block: build/block/6_final.gds

build/block/6_final.odb build/block/6_final.def &: $(BLOCK_SOURCES) meso/routed_points.py | $(DEPS)
	$(PYTHON) -m meso.access
	@mkdir -p build/block
	openroad -exit -no_init block/flow.tcl > build/block/flow.log 2>&1; status=$$?; grep '^flow' build/block/flow.log; exit $$status
	$(PYTHON) -m meso.routed_points u_ls0 --wires VDDH VSSH --out build/block/routed_points.txt

build/block/6_final.gds: build/block/6_final.def $(GDS) meso/block_gds.py signoff/meso.toml | $(DEPS)
	$(PYTHON) -m meso.block_gds

# KIT COMPARISON
compare: build/char/done
	signoff extract signoff/meso.toml $(KIT_EXTRACTED)
	$(PYTHON) -m meso.characterise $(KIT_CELLS)
	$(PYTHON) -m meso.compare --out doc/kit_comparison.rst

# PIN ACCESS SECOND OPINION
pin-access: | $(DEPS)
	@mkdir -p build/pin_access
	openroad -exit -no_init block/pin_access.tcl > build/pin_access/openroad.log
	SIGNAL_SUPPLIES=1 PIN_ACCESS_DIR=build/pin_access/signal openroad -exit -no_init block/pin_access.tcl > build/pin_access/signal.log
	$(PYTHON) -m meso.access --json build/pin_access/checker.json
	$(PYTHON) -m meso.access_compare build/pin_access/checker.json --points build/pin_access/openroad_points.txt
	$(PYTHON) -m meso.access_compare build/pin_access/checker.json --points build/pin_access/signal/openroad_points.txt

# TESTS
check: all | $(TEST_DEPS)
	$(PYTHON) -m pytest
	$(PYTHON) -m meso.crosscheck
	$(PYTHON) -m meso.synthesis $(LIBS)
	$(PYTHON) -m meso.access
	$(PYTHON) -m meso.harden
	$(PYTHON) -m meso.harden build/block/6_final.gds

# PACKAGES
deps: $(DEPS)

test-deps: $(TEST_DEPS)

$(DEPS): pyproject.toml
	$(PIP) $(REQUIRES)
	@mkdir -p $(@D) && touch $@

$(TEST_DEPS): $(DEPS)
	$(PIP) $(TEST_REQUIRES)
	@mkdir -p $(@D) && touch $@

# VIEWS
views: $(LEF) site models
	cp $(LEF) build/lef/meso_site.lef lef/
	mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

clean:
	rm -rf build .pytest_cache
