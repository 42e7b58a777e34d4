PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup build netlists sizing test pytest signoff clean

all: setup build

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build:
	$(PYTHON) -m tankcells.build
	$(PYTHON) -m tankcells.sizing --check

# refresh committed netlists and the sizing report after a design change
netlists:
	$(PYTHON) -m tankcells.build --netlists netlist

sizing:
	$(PYTHON) -m tankcells.sizing

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/hbvco.toml

clean:
	rm -rf build
