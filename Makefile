SHELL := /bin/bash
PDK ?= ihp-sg13g2
export PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
CONFIG := signoff/rotlyn.toml
SIM := signoff sim $(CONFIG)

# the regulator's Verilog-A model, compiled once; every simulation loads it
OSDI := build/rotlyn.osdi

.PHONY: all netlist rtl seq-rtl seq-reset osdi typical corners layout extract crossings model wake datasheet pytest test clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets one of its own under build/
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/netlist \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@

rtl: build/rotlyn_seq.vvp

build/rotlyn_seq.vvp: rtl/rotlyn_seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# the sequencer's RTL cases; prints failures = N
seq-rtl:
	@mkdir -p build
	@iverilog -g2012 -I tests/seq -o build/rotlyn_seq_tb.vvp rtl/rotlyn_seq.sv tests/seq/rotlyn_seq_tb.sv
	@vvp -n build/rotlyn_seq_tb.vvp

# every target that simulates builds the netlists, the extracted core and the model first
SIM_INPUTS := netlist rtl $(OSDI) build/extracted/bandgap_core.sim.spice
JOBS ?= $(shell nproc)

typical: $(SIM_INPUTS)
	$(SIM) dc wake --corner tt --samples 0 --at vdd=2.5 --at iload=1m -j $(JOBS)
	$(SIM) step --corner tt --samples 0 -j $(JOBS)

corners: $(SIM_INPUTS)
	$(SIM) dc loop step wake bg_start --corner tt,slow,fast --samples 0 -j $(JOBS)
	$(SIM) dc --corner tt --samples 30 -j $(JOBS)

# five PVT crossings outside the locked corners, two runs at once; not part of test
crossings: $(SIM_INPUTS)
	python3 scripts/crossings.py -j 2

# the drawn bandgap core: Magic draws it, a KLayout script adds the layer Magic leaves out
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

build/gds/bandgap_core.gds: layout/bandgap_core.tcl layout/extblock.py
	@mkdir -p build/gds
	rm -f build/gds/bandgap_core.magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bandgap_core.tcl </dev/null >build/gds/bandgap_core.magic.log 2>&1
	@test -s build/gds/bandgap_core.magic.gds || { tail -20 build/gds/bandgap_core.magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py build/gds/bandgap_core.magic.gds $@

# Magic's extraction drops the schematic's selft=0 on the npn units, and the dummy units,
# with every terminal on vss, then stop the solver with NaN at ss, -20 C and 3.3 V
build/extracted/bandgap_core.sim.spice: build/gds/bandgap_core.gds layout/sim_netlist.py $(NETLISTS)
	signoff extract signoff/bandgap_core.toml bandgap_core
	python3 layout/sim_netlist.py build/extracted/bandgap_core.spice $@

layout: netlist build/gds/bandgap_core.gds
	signoff run signoff/bandgap_core.toml --only drc,lvs

extract: $(SIM_INPUTS)
	$(SIM) dc --corner tt,slow,fast -j $(JOBS)

osdi: $(OSDI)

$(OSDI): model/rotlyn.va
	@mkdir -p build
	openvaf $< -o $@

# fitted from block runs at each corner, then stepped beside the transistors
model: $(SIM_INPUTS)
	$(SIM) model --corner tt,slow,fast

# the sequencer's reset test in Icarus; prints failures = N
seq-reset:
	@mkdir -p build
	@iverilog -g2012 -I tests/seq -o build/rotlyn_seq_reset_tb.vvp rtl/rotlyn_seq.sv tests/seq/rotlyn_seq_reset_tb.sv
	@vvp -n build/rotlyn_seq_reset_tb.vvp

wake: $(SIM_INPUTS)
	$(SIM) seq_bench --corner tt
	$(SIM) seq_reset --corner tt
	$(SIM) seq_flow --corner tt

datasheet:
	python3 doc/datasheet.py build/signoff/rotlyn

pytest:
	python3 -m pytest -q tests

# the test command of the README, which CI runs
test: $(SIM_INPUTS) pytest
	@echo "signoff/pending:"; cat signoff/pending
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
