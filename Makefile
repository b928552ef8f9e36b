VARIANT ?= 4t2t
CELL := cim$(VARIANT)
VENV := .venv
PY := $(VENV)/bin/python
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: setup build signoff sweep test clean

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet --upgrade pip
	$(PY) -m pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

setup: $(VENV)/.installed

build: setup
	$(PY) -m elmsize build --variant $(VARIANT)

# the generator sweep: each sizing of tests/cases/sweep drawn into build/sweep/CASE
# and judged by signoff's drc and lvs (signoff/sweep.toml); make -k sweep goes on
# past a failing case
SWEEP := $(sort $(basename $(notdir $(wildcard tests/cases/sweep/*.toml))))

sweep: $(addprefix sweep-,$(SWEEP))

sweep-%: setup
	$(PY) -m elmsize build --variant 4t2t --sizes tests/cases/sweep/$*.toml --out build/sweep/$*
	signoff run signoff/sweep.toml -D case=$* --only drc,lvs

signoff: build
	signoff run signoff/cim.toml -D variant=$(VARIANT)

test: setup
	$(PY) -m pytest -q

clean:
	rm -rf build
