# Receive lane build
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist layout channel lane flow crossed crossed-lane supply compare-extraction check \
  test signoff typical-params clean

all: build/requirements.stamp netlist build/layout/ring.spice channel

build/requirements.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

netlist: $(NETLISTS) build/netlist/ring_lvs.spice

# the drawn ring's LVS reference holds its stage and feed too
build/netlist/ring_lvs.spice: build/netlist/ring.spice build/netlist/ring_stage.spice \
  build/netlist/ring_feed.spice
	cat $^ > $@

# xschem exits 1 without a netlist when HOME has no .xschem
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/netlist $*.sch >/dev/null
	@test -s $@

# the drawn ring, by Magic's device generators; the GDS stays in build/
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
layout: build/layout/ring.spice doc/ring_layout.png

build/layout/ring.gds: layout/ring.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl > build/layout/magic.log
	@test -s $@

# Magic's flat extraction, capacitance only, then parallel fingers and MIM units merged with
# each net's junction area and perimeter kept; the benches simulate the merged netlist
build/layout/ring_flat.spice: build/layout/ring.gds layout/extract.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/layout/extract.log
	@test -s $@

build/layout/ring.spice: build/layout/ring_flat.spice rxlane/netcap.py
	$(PYTHON) -m rxlane.netcap $< $@

doc/ring_layout.png: build/layout/ring.gds doc/plot_layout.py
	$(LAYOUT_PYTHON) doc/plot_layout.py $< $@

channel: channel/channel.sp

channel/channel.sp: channel/rlgc.csv channel/gen_channel.py
	$(PYTHON) channel/gen_channel.py

test: all
	$(PYTHON) -m pytest -q tests

# both configurations run even when the first one fails
signoff: all
	signoff run signoff/ring.toml; ring=$$?; signoff run signoff/lane.toml && exit $$ring

check: test signoff

# transistor lane at the typical corner; its eye goes to doc/
LANE_RUN := build/signoff/lane.sim.lane/spec/lane/tt_27C_1v80
lane: all
	signoff sim signoff/lane.toml lane --corner tt_27C_1v80
	cp $(LANE_RUN)/eye.png doc/eye_tt.png

# the logic through the stock OpenROAD flow, products under build/flow
flow:
	flow/run_flow.sh

# each block's shortest bench at the crossed corners, outside CI
CROSSED := ss_n40C_1v71,ff_110C_1v71,ss_110C_1v71_rc_low,ff_n40C_1v89_rc_high
crossed: all
	signoff sim corners/crossed.toml term ctle_op ctle_ac bias slicer wincmp cdr slicer_quad ring deser \
	  --corner $(CROSSED) --out build/crossed
	$(MAKE) crossed-lane

# the whole transistor lane at the range's two extremes, outside CI
CROSSED_LANE := ss_n40C_1v71,ff_110C_1v89
crossed-lane: all
	signoff sim corners/crossed.toml lane --corner $(CROSSED_LANE) --out build/crossed_lane

# the transistor lane at typical with 30 mVpp of 10 MHz ripple on vdd behind 1 nH and 0.5 ohm,
# outside CI
supply: all
	LANE_SUPPLY_RIPPLE=0.03,10e6 signoff sim signoff/lane.toml lane --corner tt_27C_1v80 \
	  --out build/supply

LOCKED := tt_27C_1v80,ss_110C_1v71,ff_n40C_1v89

# the ring bench at the three corners on the merged netlist and on Magic's flat one, outside CI
compare-extraction: all
	signoff sim signoff/lane.toml ring --corner $(LOCKED) --out build/compare/merged
	signoff sim signoff/lane.toml ring --corner $(LOCKED) -D ring_netlist=ring_flat \
	  --out build/compare/flat

# the logic bench's typical parameter set, from the model bench at the typical corner;
# the source digest is taken before the run, whose folder is emptied first
TYPICAL_RUN := build/work/typical
typical-params: all
	@mkdir -p $(dir $(TYPICAL_RUN))
	$(PYTHON) -m rxlane.sources > $(TYPICAL_RUN).digest
	signoff sim signoff/lane.toml model --corner tt_27C_1v80 --out $(TYPICAL_RUN)
	$(PYTHON) -m rxlane.model.typical $(TYPICAL_RUN)/spec/model/tt_27C_1v80/params.json \
	  rtl/cocotb/typical_params.json --sources-before $$(cat $(TYPICAL_RUN).digest)

clean:
	rm -rf build
