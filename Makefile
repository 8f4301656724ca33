# Receive lane build
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist channel lane check test clean

all: netlist channel

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/netlist $*.sch >/dev/null
	@test -s $@

channel: channel/channel.sp

channel/channel.sp: channel/rlgc.csv channel/gen_channel.py
	$(PYTHON) channel/gen_channel.py

clean:
	rm -rf build
