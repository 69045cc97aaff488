PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/sram9t.toml

.PHONY: all build signoff test sizing clean

all: signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build: $(VENV)/installed
	$(PY) -m lertile.build build

signoff: build
	signoff run $(CONFIG)

# the layout checks read built GDS, so the tests follow the build
test: build
	$(PY) -m pytest -q

# the study runs outside CI; it rewrites cells/bitcell9t.toml and doc/sizing.md
sizing: $(VENV)/installed
	$(PY) -m lertile.sizing $(SIZING_ARGS)

clean:
	rm -rf build
