# sst_tx build and verification

PYTHON_BASE ?= python3
CORNER ?= tt
VENV := build/venv
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all venv netlists schematics test lane deemph-sweep replica-tables rtl-bench reset-test lint synth clean
.PHONY: deemph rloss supply energy

all: netlists

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

netlists: venv $(NETLISTS)

build/netlist/%.spice: cells/%.sch | venv
	$(PY) -m sst_tx.netlist $<

# driver schematics and tx_driver.spice are generated; the other cells are drawn by hand
schematics:
	cd cells/gen && $(PYTHON_BASE) segctl.py ../tx_segctl.sch && $(PYTHON_BASE) outstage.py ../tx_outstage.sch \
	  && $(PYTHON_BASE) predrv.py .. && $(PYTHON_BASE) driver.py ../../spice/tx_driver.spice 15=late 1=late

test: netlists
	$(PY) -m pytest -q -n 6 --dist loadfile tests

lane: netlists
	$(PY) benches/lane.py --corner tt --plot doc/eye_tt.png

deemph-sweep: netlists
	$(PY) benches/deemph_sweep.py --corner tt --workers 2 --table doc/deemph_sweep_tt.md

# replica tables that the logic bench and the code search read
replica-tables: netlists
	for corner in tt slow fast; do $(PY) -m sst_tx.replica --corner $$corner --out tests/cases/replica_$$corner.txt || exit 1; done

RTL := $(addprefix rtl/,zqcal.sv seq.sv regs.sv deemph_decode.sv prbs_gen.sv prbs_chk.sv ser16to8.sv tx_digital.sv)

rtl-bench: venv
	$(PY) benches/logic.py logic

reset-test: venv
	$(PY) benches/logic.py reset

# waivers are in rtl/lint.vlt, each with its reason
lint:
	verilator --lint-only -Wall --top-module tx_digital rtl/lint.vlt $(RTL)

synth: build/synth/tx_digital.v

build/synth/tx_digital.v: $(RTL) rtl/deemph_table.mem rtl/synth.tcl
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c rtl/synth.tcl
	grep -E "cells$$" build/synth/tx_digital.stat
deemph: netlists
	$(PY) benches/deemph.py --corner $(CORNER)

rloss: netlists
	$(PY) benches/rloss.py --corner $(CORNER)

supply: netlists
	$(PY) benches/supply.py --corner $(CORNER)

energy: netlists
	$(PY) benches/energy.py --corner $(CORNER)

clean:
	rm -rf build
