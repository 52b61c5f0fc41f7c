SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all layouts schematics tables install test check-guard-rings lvs-klayout clean

all: layouts schematics tables

install: $(VENV)/.installed

# the project runs in its own environment, so that it never installs into the system's Python
$(VENV)/.installed: pyproject.toml
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --editable ".[test]"
	touch $@

layouts: install
	$(PYTHON) -m maads.build --out build

schematics: install
	$(PYTHON) netlist/generate.py --out build/netlist

tables: install
	$(PYTHON) -m maads.vins_table --out build/vins

test: install check-guard-rings lvs-klayout
	$(PYTHON) -m pytest -q

check-guard-rings: layouts
	@[ -n "$(PYTHON_EXE)" ] || { echo "PYTHON_EXE, a Python with the klayout module, is not set"; exit 1; }
	@cells="$$($(PYTHON) -m maads.build --guarded)"; \
	[ -n "$$cells" ] || { echo "no guarded test cell is listed"; exit 1; }; \
	for cell in $$cells; do "$(PYTHON_EXE)" checks/guard_ring.py build/gds/$$cell.gds $$cell || exit 1; done

# cells run at once, by default the cores this process may use
LVS_WORKERS ?=

lvs-klayout: layouts
	$(PYTHON) checks/lvs_klayout.py signoff/dependence_sensor.toml $(if $(LVS_WORKERS),--workers $(LVS_WORKERS))

clean:
	rm -rf build
