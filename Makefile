PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(wildcard gwaith_cells/*.py gwaith_cells/*.toml)
RINGS := ptap_5x5_w041 ptap_20x10_w060 ptap_40x40_w100 nwell_5x5_w084 nwell_10x20_w120 nwell_30x30_w200

.PHONY: all cells test pytest rings signoff lock clean

all: cells

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

cells: build/cells/built

build/cells/built: $(VENV)/installed $(SOURCES)
	rm -rf build/cells
	$(PY) -m gwaith_cells.build --out build/cells
	touch $@

test: pytest rings signoff

pytest: $(VENV)/installed
	$(PY) -m pytest -q

# signoff's analog lvs refuses a cell with no device, so the rings get the port match of extract
rings: cells
	signoff extract signoff/primitives.toml $(RINGS)

# every configuration in turn, so that one verdict cannot hide another
signoff: cells
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

clean:
	rm -rf build
