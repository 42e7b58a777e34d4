SIGNOFF ?= signoff
environment := .venv

# Take a virtual environment where pip refuses the system's python3 (PEP 668), as on Debian
ifeq ($(origin PYTHON),undefined)
managed := $(shell python3 -c 'import pathlib, sys, sysconfig; sys.exit(sys.prefix != sys.base_prefix or not pathlib.Path(sysconfig.get_path("stdlib"), "EXTERNALLY-MANAGED").is_file())' 2>/dev/null && echo yes)
ifeq ($(managed),yes)
PYTHON := $(environment)/bin/python
installed := $(environment)/installed
else
PYTHON := python3
endif
endif

.PHONY: all setup build netlists sizing tail codes kvco-study test pytest signoff pair-startup clean

all: setup build

build netlists sizing tail codes kvco-study pytest signoff: $(installed)

ifeq ($(managed),yes)
setup: $(installed)

# Remove a half-made environment, which Debian leaves without pip where python3-venv is missing
$(environment)/bin/python:
	python3 -m venv $(environment) || { rm -rf $(environment); exit 1; }

$(installed): requirements.txt | $(environment)/bin/python
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Put the environment first on PATH for the benches' post scripts, which call python3
signoff: export PATH := $(CURDIR)/$(environment)/bin:$(PATH)
else
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt
endif

build:
	$(PYTHON) -m tankcells.build
	$(PYTHON) -m tankcells.sizing --check

# refresh committed netlists and the sizing report after a design change
netlists:
	$(PYTHON) -m tankcells.build --netlists netlist

sizing:
	$(PYTHON) -m tankcells.sizing

# tail table from the bias bench, then the sizing that reads it
tail:
	$(PYTHON) -m tankcells.tail
	$(PYTHON) -m tankcells.sizing

# code table of the pair from the start-up deck at every code, corner and band end, about 40 CPU minutes
codes:
	$(PYTHON) -m tankcells.codes

# large-signal Kvco study of the extracted tank at every corner, then its report, the varactor table and the
# sizing, after signoff's pex, about 7 CPU minutes a point and an estimated 40 CPU hours in all
kvco-study: build
	$(PYTHON) -m tankcells.kvco_study
	$(PYTHON) -m tankcells.kvco_doc
	$(PYTHON) -m tankcells.sizing

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/hbvco.toml

# stand-in start-up transient of the pair, a benchmark outside CI
pair-startup: build
	mkdir -p build/pair_startup
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/pair_startup/
	PDK=ihp-sg13g2 SPICE_USERINIT_DIR=build/pair_startup /usr/bin/time -v ngspice -b benches/pair_startup.sp

clean:
	rm -rf build
