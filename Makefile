PYTHON ?= python3
INSTALLED := build/.installed

.PHONY: all test signoff clean

all: $(INSTALLED)
	$(PYTHON) -m glaprim.build --root build
	$(PYTHON) -m blocks.lvds_tx.build --root build
	$(PYTHON) -m glaprim.checks.rings build/gds/*.gds

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

# both configurations run even when the first fails, and make fails if either did
signoff: all
	status=0; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/lvds_tx.toml || status=1; \
	exit $$status

clean:
	rm -rf build
