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
SOURCES = $(wildcard meso/*.py) rules/hardening.toml block/tracks.tcl
DEPS = build/packages
TEST_DEPS = build/test-packages

REQUIRES = $(shell $(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(*(repr(name) for name in project["dependencies"]))')
TEST_REQUIRES = $(shell $(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(*(repr(name) for name in project["optional-dependencies"]["test"]))')

.PHONY: all library site check deps test-deps views clean
.DELETE_ON_ERROR:

all: library site

# LIBRARY
library: $(GDS) $(LEF)

.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: $$(wildcard cells/$$*/layout.py) $(SOURCES) | $(DEPS)
	$(PYTHON) -m meso.build $*

site: | $(DEPS)
	$(PYTHON) -c 'from pathlib import Path; from meso.lef import write_site; write_site(Path("build/lef/meso_site.lef"))'

# TESTS
check: all | $(TEST_DEPS)
	$(PYTHON) -m pytest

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
views: $(LEF) site
	cp $(LEF) build/lef/meso_site.lef lef/

clean:
	rm -rf build .pytest_cache
