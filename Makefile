PYTHON ?= python3

.PHONY: all layouts schematics tables install test clean

all: layouts schematics tables

install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --editable ".[test]"
	mkdir -p build
	touch $@

layouts: install
	$(PYTHON) -m maads.build --out build

schematics: install
	$(PYTHON) netlist/generate.py --out build/netlist

tables: install
	$(PYTHON) -m maads.vins_table --out build/vins

test: install
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
