# khatrip build: gm/ID tables, the trim logic's d_cosim object, tests.
# Everything built lands under build/ and is never committed.
PYTHON ?= python3

.PHONY: all tables cosim test monitor clean

all: cosim

# gm/ID tables of the kit's 5 V MOS at the three corners (ngspice sweeps), for sizing.
tables:
	$(PYTHON) scripts/gmid_tables.py --out build/tables

# trim_ctrl compiled for ngspice's d_cosim (Icarus, simulation="ivlng").
cosim:
	@echo "cosim: not written yet" >&2; exit 1

test: cosim
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
