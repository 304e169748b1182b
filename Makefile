# Hadpix: build every view, then test and sign off.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/pixel.toml

.PHONY: all views commit-views test pytest signoff pending review clean

all: views

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

views: $(VENV)/installed build/sizing/sizing.md
	$(PY) -m hadpix.build --build build
	$(PY) -m hadpix.pixel.benchparts --build build/benches
	$(PY) -m hadpix.pixel.floorplan --output build/doc/floorplan.md

# the sizing reruns only when its code, the device records, the corners or the drawing of the parts change;
# the parts' fit to the floorplan chooses the front's drawn sizes
SIZING := $(addprefix src/hadpix/pixel/sizing/,__main__.py search.py budgets.py operating.py report.py design.py wiring.py wiring.toml \
	equations.py corners.py ngspice.py) $(addprefix src/hadpix/pixel/,pixel.py benchparts.py floorplan.py regions.py) \
	$(wildcard src/hadpix/pixel/parts/*.py src/hadpix/primitives/*.py) src/hadpix/draw.py src/hadpix/geometry.py
build/sizing/sizing.md: $(VENV)/installed $(SIZING) src/hadpix/cell.py src/hadpix/device.py src/hadpix/tech.py \
		src/hadpix/units.py signoff/pixel.limits.toml
	$(PY) -m hadpix.pixel.sizing --build build/sizing

# refresh the committed views that signoff's [[rebuilt]] compares with the rebuilt ones
# the sizes go first, because the pixel and the bench parts are written from them
commit-views: $(VENV)/installed build/sizing/sizing.md
	cp build/sizing/sizing.md doc/sizing.md
	cp build/sizing/sizes.py src/hadpix/pixel/sizing/sizes.py
	$(PY) -m hadpix.build --build build --views views
	$(PY) -m hadpix.pixel.benchparts --build build/benches
	cp build/benches/pixel_parts.spice benches/pixel_parts.spice
	$(PY) -m hadpix.pixel.floorplan --output build/doc/floorplan.md
	cp build/doc/floorplan.md doc/floorplan.md

pytest: views
	$(PY) -m pytest -q

# every configuration runs, then the pending list is printed; any failed run fails the target
signoff: views
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending: what is not met yet =="
	@cat signoff/pending

test: pytest signoff

clean:
	rm -rf build

# design-review studies: one run folder per deck, the kit's path from PDK_ROOT
PDK_ROOT ?= /opt/pdk
REVIEW_DECKS := $(wildcard benches/review/*.sp)

review: $(VENV)/installed
	@for deck in $(REVIEW_DECKS); do \
	  name=$$(basename $$deck .sp); dir=build/review/$$name; mkdir -p $$dir; \
	  sed "s|/opt/pdk|$(PDK_ROOT)|" $$deck > $$dir/deck.sp; \
	  cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit $$dir/.spiceinit; \
	  (cd $$dir && ngspice -b deck.sp > run.log 2>&1) || { echo "$$name: ngspice failed, see $$dir/run.log"; exit 1; }; \
	  echo "== $$name"; grep -E '^[a-z_0-9]+ = ' $$dir/run.log || { echo "$$name: no figures in $$dir/run.log"; exit 1; }; \
	done
	@echo "== latency_study"; $(PY) benches/review/latency_study.py
