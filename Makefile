# sst_tx build and verification

PYTHON_BASE ?= python3
CORNER ?= tt
TEMP ?=
VENV := build/venv
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all venv netlists test lane model deemph-sweep lane-sweep replica-tables track-check zcal zcal-drift deemph rloss supply \
        balance-table outstage layout extract energy driver-power rtl-bench reset-test lint synth flow ami ami-params ibis ibis-check clean

all: netlists layout

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

netlists: venv $(NETLISTS)

build/netlist/%.spice: cells/%.sch | venv
	$(PY) -m sst_tx.netlist $<

test: netlists layout extract ami
	$(PY) -m pytest -q -n auto --dist loadgroup tests

lane: netlists layout
	SST_TX_DRAWN=1 $(PY) benches/lane.py --corner tt --plot doc/eye_tt.png --training-plot doc/training_tt.png \
	  --bathtub-plot doc/bathtub_tt.png

# model bench at tt with its plots
model: netlists layout
	SST_TX_DRAWN=1 $(PY) benches/lane.py --model-only --corner tt --training-plot doc/training_tt.png --bathtub-plot doc/bathtub_tt.png

deemph-sweep: netlists
	$(PY) benches/deemph_sweep.py --corner tt --workers 2 --table doc/deemph_sweep_tt.md

# lane at several settings at every corner, against the model's choice (hours of CPU)
lane-sweep: netlists
	for corner in tt slow fast; do $(PY) benches/deemph_sweep.py --corner $$corner --workers 2 \
	  --table doc/lane_sweep_$$corner.md || exit 1; done

# replica tables that the logic bench and the code search read
replica-tables: netlists
	for corner in tt slow fast; do $(PY) -m sst_tx.replica --corner $$corner --out tests/cases/replica_$$corner.txt || exit 1; done
	$(PY) -m sst_tx.replica --corner slow --temp -40 --folder build/replica/cold --out tests/cases/replica_cold.txt

# the shunt step's track against the settled setting-16 level of each track, at both temperature ends
track-check: netlists
	$(PY) -m sst_tx.trackcheck --folder build/trackcheck

zcal: netlists layout
	SST_TX_DRAWN=1 $(PY) benches/zcal.py --corner $(CORNER)

# codes found at -40 and 25 C, impedance at 105 C with the same codes
zcal-drift: netlists
	for temp in -40 25; do $(PY) benches/zcal.py --corner tt --temp $$temp --zout-temp 105 \
	  --folder build/zcal/drift_$$temp || exit 1; done

deemph: netlists layout
	SST_TX_DRAWN=1 $(PY) benches/deemph.py --corner $(CORNER)

rloss: netlists layout
	SST_TX_DRAWN=1 $(PY) benches/rloss.py --corner $(CORNER)

supply: netlists layout
	SST_TX_DRAWN=1 $(PY) benches/supply.py --corner $(CORNER)

# balance table from supply-bench runs at codes 0 and 15 at the ripple row's seven points
balance-table: netlists layout
	$(PY) benches/balance_table.py --workers 2

# tx_outstage drawn by Magic, then the resistor layers Magic leaves out, the layout plot and the
# extraction that the benches simulate
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

layout: build/layout/tx_outstage.spice

build/layout/tx_outstage.spice: layout/tx_outstage.tcl layout/finish.py layout/extract.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tx_outstage.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	grep -q "^DRC errors:" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/finish.py build/layout/tx_outstage.gds build/layout/tx_outstage.resistors \
	  --plot doc/layout_tx_outstage.png \
	  --zoom doc/layout_tx_outstage_s8.png --window 60 -24 130 16.5
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/layout/extract.log 2>&1 \
	  || { tail -20 build/layout/extract.log; exit 1; }
	grep -q "^exttospice finished" build/layout/extract.log || { tail -20 build/layout/extract.log; exit 1; }

# the drawn output stage as signoff extracts and simulates it, for the device-count test
extract: build/extracted/tx_outstage.spice

build/extracted/tx_outstage.spice: build/layout/tx_outstage.spice
	signoff extract signoff/tx_outstage.toml tx_outstage
	@test -f $@ || { echo "extract: signoff wrote no $@" >&2; exit 1; }

# tx_outstage alone, at the corner's temperature unless TEMP is given
outstage: netlists layout
	SST_TX_DRAWN=1 $(PY) benches/outstage.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

energy: netlists layout
	SST_TX_DRAWN=1 $(PY) benches/energy.py --corner $(CORNER)

RTL := $(addprefix rtl/,zqcal.sv seq.sv regs.sv deemph_decode.sv prbs_gen.sv prbs_chk.sv ser16to8.sv tx_digital.sv)

rtl-bench: venv
	$(PY) benches/logic.py logic

reset-test: venv
	$(PY) benches/logic.py reset

# waivers are in rtl/lint.vlt, each with its reason
lint:
	verilator --lint-only -Wall --top-module tx_digital rtl/lint.vlt $(RTL)

synth: build/synth/tx_digital.v

build/synth/tx_digital.v: $(RTL) rtl/deemph_table.mem rtl/balance_table.mem rtl/synth.tcl
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c rtl/synth.tcl
	grep -E "cells$$" build/synth/tx_digital.stat

driver-power: netlists
	$(PY) benches/driver_power.py --corner tt

# tx_digital through the ORFS flow, then routed slack at slow and fast (build/flow)
flow: venv
	$(PY) benches/flow.py

# IBIS-AMI model: the taps of a parameter file compiled into the shared object, with the .ami and
# .ibs beside it in the release folder
AMI_PARAMS ?= ami/sst_tx_taps.txt
AMI_DIR ?= build/ami
AMI_FLAGS := -std=c++17 -O2 -Wall -Wextra -Werror -fPIC -shared

ami:
	@test -f $(AMI_PARAMS) || { echo "ami: no parameter file $(AMI_PARAMS) (make ami-params writes one)" >&2; exit 1; }
	@mkdir -p $(AMI_DIR)
	g++ $(AMI_FLAGS) -DSST_TX_TAPS='"$(abspath $(AMI_PARAMS))"' -o $(AMI_DIR)/sst_tx_ami.so ami/sst_tx_ami.cpp \
	  || { echo "ami: the model does not build from $(AMI_PARAMS)" >&2; exit 1; }
	cp ami/sst_tx.ami ami/sst_tx.ibs $(AMI_DIR)/

# the .ibs file from tx_driver's I-V, .ac and edge runs at tt, slow and fast (about 3 CPU minutes)
ibis: netlists layout
	SST_TX_DRAWN=1 $(PY) -m sst_tx.ibis --out ami/sst_tx.ibs

# its ramps and V-t tables against fresh edge runs (about 75 CPU s)
ibis-check: netlists layout
	SST_TX_DRAWN=1 $(PY) -m sst_tx.ibis --check ami/sst_tx.ibs --workers 3

# the parameter file from the model bench at CORNER, with an own pad step of every setting
# (about 20 CPU minutes)
ami-params: netlists layout
	SST_TX_DRAWN=1 $(PY) -m sst_tx.amiparams --corner $(CORNER) --out $(AMI_PARAMS)

clean:
	rm -rf build
