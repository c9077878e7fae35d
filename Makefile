# khatrip build: gm/ID tables, the trim logic's d_cosim object, tests.
# Everything built lands under build/ and is never committed.
# Python packages (pinned in requirements.txt) live in a venv under build/.
VENV := build/venv
PYTHON := $(VENV)/bin/python
# KLayout's Python module lives in the EDA install's interpreter, not in the venv.
PYTHON_EXE ?= python3

.PHONY: all venv tables cosim gds layout-png test check monitor crossings clean


all: venv cosim

# gm/ID tables of the kit's 5 V MOS at the three corners (ngspice sweeps), for sizing.
tables: venv
	$(PYTHON) scripts/gmid_tables.py --out build/tables

# trim_ctrl compiled for ngspice's d_cosim, two ways (benches/lib/trim_logic.sp):
#  Icarus (simulation="ivlng"): build/cosim/trim_ctrl.vvp, subckt trim_logic, for decks with
#    one analysis: libvvp runs once a process, so a second tran in the same ngspice process
#    loses the logic (and signoff voids the run on the warnings).
#  Verilator (vlnggen): build/cosim/trim_ctrl_vl.so, subckt trim_logic_vl, for decks with
#    several trans in one process (the model restarts with each analysis).
cosim: build/cosim/trim_ctrl.vvp build/cosim/trim_ctrl_vl.so

build/cosim/trim_ctrl.vvp: rtl/trim_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -s trim_ctrl -o $@ rtl/trim_ctrl.sv

build/cosim/trim_ctrl_vl.so: rtl/trim_ctrl.sv benches/lib/trim_ctrl_vl.v
	mkdir -p build/cosim
	cd build/cosim && rm -rf trim_ctrl_vl_obj_dir trim_ctrl_vl.so && \
	  ngspice vlnggen -- -sv --top-module trim_ctrl_vl \
	  ../../benches/lib/trim_ctrl_vl.v ../../rtl/trim_ctrl.sv > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "cosim: $@ not built" >&2; exit 1; }

# The drawn PTAT core, from its gdstk script (the kit's pnp cell is read from $$PDK_ROOT).
gds: build/gds/ptat_core.gds

build/gds/ptat_core.gds: layout/ptat_core.py $(VENV)/bin/python
	$(PYTHON) layout/ptat_core.py $@

# Layout picture for the datasheet, drawn by KLayout's Python module.
layout-png: build/gds/ptat_core.gds
	$(PYTHON_EXE) layout/render_png.py build/gds/ptat_core.gds doc/ptat_core_layout.png

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/bin/python

# The whole monitor at typical: VDDA start-up, trim search, trips and rail profile.
monitor: venv cosim gds
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/khatrip.toml monitor --corner tt --samples 0 --at temp=27 --at vdd=3.3

# Each block's shortest bench and the monitor at the crossings of crossings/khatrip.toml, one
# corner at a time at its own temperature and VDDA; doc/crossings.rst is written from the run.
CROSSINGS := x_slow_cold_2v7:-40:2.7 x_fast_hot_3v0:125:3.0 x_ss_res_low:-40:3.0 x_ff_res_high:125:3.6
CROSSING_BENCHES := startup stability sag delay current vdda_step monitor

# The divider sits on the rail alone and takes no VDDA, so it runs apart.
crossings: venv cosim gds
	@for x in $(CROSSINGS); do \
	  corner=$${x%%:*}; rest=$${x#*:}; temp=$${rest%%:*}; vdd=$${rest#*:}; \
	  echo "== crossing $$corner ($$temp C, VDDA $$vdd V)"; \
	  PATH=$(abspath $(VENV))/bin:$$PATH signoff sim crossings/khatrip.toml $(CROSSING_BENCHES) \
	    --corner $$corner --samples 0 --at temp=$$temp --at vdd=$$vdd --out build/crossings/$$corner \
	    > build/crossings.$$corner.log 2>&1; tail -n 1 build/crossings.$$corner.log; \
	  PATH=$(abspath $(VENV))/bin:$$PATH signoff sim crossings/khatrip.toml divider \
	    --corner $$corner --at temp=$$temp --out build/crossings/$$corner-divider \
	    > build/crossings.$$corner-divider.log 2>&1; tail -n 1 build/crossings.$$corner-divider.log; \
	done
	$(PYTHON) scripts/crossings_table.py $(foreach x,$(CROSSINGS),build/crossings/$(firstword $(subst :, ,$(x))) build/crossings/$(firstword $(subst :, ,$(x)))-divider) > doc/crossings.rst

# Measurement-code tests only.
test: venv cosim
	$(PYTHON) -m pytest -q tests

# The project's test command (CI): build, pytest, signoff run whole on every configuration in
# signoff/, then the list of what is not met yet.
check: venv cosim gds
	$(PYTHON) -m pytest -q tests
	@status=0; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; \
	  PATH=$(abspath $(VENV))/bin:$$PATH signoff run $$cfg || status=1; \
	done; \
	echo "== signoff/pending (not met yet, with figures)"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
