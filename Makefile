PYTHON ?= python3
INSTALLED := build/.installed
BUILT := build/.built
SOURCES := $(shell find glaprim blocks -type f -not -path '*/__pycache__/*')

.PHONY: all test signoff clean

all: $(BUILT)

# the layouts are made once for make and make signoff, and again only when a source changes
$(BUILT): $(INSTALLED) $(SOURCES)
	$(PYTHON) -m glaprim.build --root build
	$(PYTHON) -m blocks.lvds_tx.build --root build
	$(PYTHON) -m blocks.ptat_bias.build --root build
	$(PYTHON) -m glaprim.checks.rings build/gds/*.gds
	touch $@

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

# the tests read the block's cells from the build rather than making them again
test: $(BUILT)
	$(PYTHON) -m pytest -q tests

# both configurations run even when the first fails, and make fails if either did
signoff: $(BUILT)
	status=0; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/lvds_tx.toml || status=1; \
	exit $$status

clean:
	rm -rf build
