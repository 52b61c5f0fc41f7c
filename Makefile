PYTHON ?= python3

.PHONY: all layouts install test clean

all: layouts

install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --editable ".[test]"
	mkdir -p build
	touch $@

layouts: install
	$(PYTHON) -m maads.build --out build

test: install
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
