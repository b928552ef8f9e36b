VARIANT ?= 4t2t
CELL := cim$(VARIANT)
VENV := .venv
PY := $(VENV)/bin/python
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: setup build signoff rules sweep test clean scorer-fault-build attempt

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet --upgrade pip
	$(PY) -m pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

setup: $(VENV)/.installed

# the build draws the array, extracts it and writes build/loads/$(CELL).toml before it renders the benches, so
# that signoff's rebuilt check fails a stale loads/$(CELL).toml
build: setup
	$(PY) -m elmsize build --variant $(VARIANT)

# the generator sweep: each sizing of tests/cases/sweep drawn into build/sweep/CASE
# and judged by signoff's drc and lvs (signoff/sweep.toml); make -k sweep goes on
# past a failing case
SWEEP := $(sort $(basename $(notdir $(wildcard tests/cases/sweep/*.toml))))

sweep: $(addprefix sweep-,$(SWEEP))

# a case whose strip or precharge row the generator refuses still has its cell, tile and columns judged: the
# refused parts are missing files, which signoff fails by item
sweep-%: setup
	rm -rf build/sweep/$*
	-$(PY) -m elmsize build --variant 4t2t --sizes tests/cases/sweep/$*.toml --out build/sweep/$* --loads loads/cim4t2t.toml
	signoff run signoff/sweep.toml -D case=$* --only drc,lvs

signoff: build
	signoff run signoff/cim.toml -D variant=$(VARIANT)

# the project's own measurements of LU.b and wide-metal space (elmsize/rules) on every layout of signoff/cim.toml
rules: setup
	$(PY) -m elmsize.rules signoff/cim.toml -D variant=$(VARIANT)

test: setup
	$(PY) -m pytest -q

clean:
	rm -rf build

# build of the scorer fault (signoff/cim.4t2t.toml): a screen-only search over the committed sizes and two
# fixed candidates writes the sizes that it keeps, and the cell is built from them
scorer-fault-build: setup
	$(PY) -m elmsize size --variant 4t2t --screen-only --candidates tests/cases/scorer/candidates.toml --seed 1 --jobs 4
	$(PY) -m elmsize build --variant 4t2t

# one recorded attempt of the sizing study: doc/attempts/CELL/NAME.toml (make attempt ATTEMPT=cim4t2t/area_1) with
# the loads of its own extracted array, built and judged by signoff in a copy of the project under build/attempts/CELL/NAME,
# with the verdict and signoff's spec table written to doc/attempts/CELL/NAME.md; not a pattern target, since make
# strips the folder of a target before it matches a pattern without a slash
attempt: setup
	@test -n "$(ATTEMPT)" || { echo "make attempt needs ATTEMPT=CELL/NAME (for example cim4t2t/area_1)" >&2; exit 2; }
	@test -f doc/attempts/$(ATTEMPT).toml || { echo "make attempt: no doc/attempts/$(ATTEMPT).toml" >&2; exit 2; }
	rm -rf build/attempts/$(ATTEMPT)
	mkdir -p build/attempts/$(ATTEMPT)
	rsync -a --exclude /build --exclude /.venv --exclude /.git ./ build/attempts/$(ATTEMPT)/
	cp doc/attempts/$(ATTEMPT).toml build/attempts/$(ATTEMPT)/sizes/cim4t2t.toml
	cd build/attempts/$(ATTEMPT) && $(abspath $(PY)) -m elmsize build --variant 4t2t
	cd build/attempts/$(ATTEMPT) && signoff run signoff/cim.toml --only drc,lvs,pex,spec > signoff.log 2>&1 || true
	$(PY) -m elmsize.sizing.attempt $(ATTEMPT) build/attempts/$(ATTEMPT) doc/attempts/$(ATTEMPT).md
