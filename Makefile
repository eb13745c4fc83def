# sst_tx build and verification

PYTHON_BASE ?= python3
VENV := build/venv
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all venv netlists schematics test lane deemph-sweep driver-power clean

all: netlists

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

netlists: venv $(NETLISTS)

build/netlist/%.spice: cells/%.sch | venv
	$(PY) -m sst_tx.netlist $<

# the pre-driver and output-stage schematics are generated; the other cells are drawn by hand
schematics:
	cd cells/gen && $(PYTHON_BASE) outstage.py ../tx_outstage.sch && $(PYTHON_BASE) predrv.py ..

test: netlists
	$(PY) -m pytest -q -n 6 --dist loadfile tests

lane: netlists
	$(PY) benches/lane.py --corner tt --plot doc/eye_tt.png

deemph-sweep: netlists
	$(PY) benches/deemph_sweep.py --corner tt --workers 2 --table doc/deemph_sweep_tt.md

driver-power: netlists
	$(PY) benches/driver_power.py --corner tt

clean:
	rm -rf build
