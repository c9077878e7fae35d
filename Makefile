VENV := build/venv
PYTHON := $(VENV)/bin/python
# KLayout's Python module lives in the EDA install's interpreter, not in the venv.
PYTHON_EXE ?= python3

.PHONY: all venv tables cosim gds layout-png datasheet test check monitor logic flow crossings ripple io-codes clean


all: venv cosim

# GM/ID TABLES
tables: venv
	$(PYTHON) scripts/gmid_tables.py --out build/tables

# TRIM LOGIC FOR D_COSIM
# The Icarus build serves decks with one analysis only, because libvvp runs once a process and
# a second tran loses the logic. The Verilator build restarts with each analysis.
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

# DRAWN BLOCKS
DRAWN := ptat_core comparator trim_divider level_down io_divider error_amp vref_string startup

gds: $(foreach cell,$(DRAWN),build/gds/$(cell).gds)

build/gds/%.gds: layout/%.py layout/kit.py $(VENV)/bin/python
	$(PYTHON) layout/$*.py $@

# LAYOUT PICTURES
layout-png: gds
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/render_png.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# VENV
$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/bin/python

# WHOLE MONITOR AT TYPICAL
monitor: venv cosim gds
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/khatrip.toml monitor --corner tt --samples 0 --at temp=27 --at vdd=3.3

# DATASHEET CURVES, FROM THE CI RUN'S SPEC FOLDER
datasheet: venv
	$(PYTHON) scripts/datasheet_plots.py build/signoff/khatrip/spec doc

# TRIM LOGIC BENCH AND RESET TEST
logic: venv
	$(PYTHON) benches/logic.py build/logic-work

# TRIM LOGIC THROUGH THE STOCK OPENROAD FLOW
flow:
	python3 flow/run.py build/flow-work

# CROSSINGS, OUTSIDE CI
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

# VDDA RIPPLE AGAINST THE TRIP, OUTSIDE CI
RIPPLE_FREQUENCIES := 2e5,1e6,3e6,1e7

ripple: venv cosim gds
	mkdir -p build/sweeps
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim sweeps/khatrip.toml ripple --corner tt,ss_cold,ff_hot \
	  --at freq=$(RIPPLE_FREQUENCIES) --out build/sweeps/ripple > build/sweeps/ripple.log 2>&1; \
	  status=$$?; cat build/sweeps/ripple.log; exit $$status

# I/O TRIP AT FORCED CODES 9 AND 22 AGAINST THE MODEL, OUTSIDE CI
io-codes: venv cosim gds
	mkdir -p build/sweeps
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim sweeps/khatrip.toml monitor_code9 monitor_code22 model \
	  --corner tt --samples 0 --at temp=27 --at vdd=3.3 --out build/sweeps/io-codes > build/sweeps/io-codes.log 2>&1; \
	  status=$$?; cat build/sweeps/io-codes.log; exit $$status

# TESTS
test: venv cosim
	$(PYTHON) -m pytest -q tests

# CI
# Every configuration runs at once with its own log. The whole monitor takes the cores it finds
# and each drawn block two, since their DRC and LVS are mostly single-threaded.
BLOCK_CORES := 2

check: venv cosim gds
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/check; pids=""; \
	for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  name=$$(basename $$cfg .toml); cores=""; \
	  [ $$name = khatrip ] || cores="-j $(BLOCK_CORES)"; \
	  PATH=$(abspath $(VENV))/bin:$$PATH signoff run $$cfg $$cores > build/check/$$name.log 2>&1 & \
	  pids="$$pids $$!:$$cfg"; \
	done; \
	status=0; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; cfg=$${entry#*:}; name=$$(basename $$cfg .toml); \
	  wait $$pid || status=1; \
	  echo "== signoff run $$cfg"; cat build/check/$$name.log; \
	done; \
	echo "== signoff/pending (not met yet, with figures)"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
