VARIANT ?= 4t2t
CELL := cim$(VARIANT)
VENV := .venv
PY := $(VENV)/bin/python
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: setup build tile-drc signoff test clean

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet --upgrade pip
	$(PY) -m pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

setup: $(VENV)/.installed

build: setup
	$(PY) -m elmsize build --variant $(VARIANT)

tile-drc: build
	$(PY) -m elmsize tile-drc --variant $(VARIANT)

signoff: build
	signoff run signoff/cim.toml -D variant=$(VARIANT)

test: setup
	$(PY) -m pytest -q

clean:
	rm -rf build
