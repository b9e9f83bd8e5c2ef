# olegd Bessel smoothing filter

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
CONFIG := signoff/bessel.toml
BENCH ?= ac
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/integ2.spice
NETLISTS += build/netlist/bessel_ctrl.spice

XSCHEM := HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x \
	--tcl 'set undo_type memory; set top_is_subckt 1' --rcfile xschem/xschemrc -o build/netlist

.PHONY: all netlist cosim layout test sim signoff clean

all: netlist cosim layout

netlist: $(NETLISTS)

cosim: build/cosim/bessel_ctrl.vvp

build/cosim/bessel_ctrl.vvp: rtl/bessel_ctrl.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

test: all
	$(PYTHON) -m pytest -q tests

build/xschem-home/.xschem:
	mkdir -p $@

# vcgen's netlist carries its string cell inline
build/netlist/vcgen.spice: xschem/vcgen_string.sch xschem/vcgen_string.sym

build/netlist/%.spice: xschem/%.sch | build/xschem-home/.xschem
	$(XSCHEM) --netlist_filename $*.spice $<
	grep -q '^\.subckt $* ' $@

# The drawn I2 is compared with leaf cells that carry no estimated wire loads, because the
# layout brings its own.
build/netlist/integ2.spice: spice/integ2.spice build/netlist/ota.spice build/netlist/rmos.spice
	{ cat spice/integ2.spice; \
	  sed -e '/cparasitic/d' -e 's/^\.subckt ota /.subckt ota_drawn /' build/netlist/ota.spice; \
	  sed -e '/cparasitic/d' -e 's/^\.subckt rmos /.subckt rmos_drawn /' build/netlist/rmos.spice; } > $@

# Sequencer as the kit's standard cells, which the supply bench simulates
build/ctrl/bessel_ctrl.v: rtl/bessel_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -c scripts/synth_ctrl.tcl

build/netlist/bessel_ctrl.spice: build/ctrl/bessel_ctrl.v scripts/ctrl_spice.py
	mkdir -p build/netlist
	$(PYTHON) scripts/ctrl_spice.py $< $@

layout: build/layout/integ2.gds

# Magic writes rppd without EXTBlock, which scripts/extblock.py adds.
build/layout/integ2.gds: layout/integ2.tcl scripts/extblock.py
	mkdir -p build/layout
	rm -f $@ build/layout/integ2_magic.gds
	cd build/layout && INTEG2_GDS=integ2_magic.gds magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/integ2.tcl \
		> magic.log 2>&1 || { cat magic.log; exit 1; }
	test -s build/layout/integ2_magic.gds || { cat build/layout/magic.log; exit 1; }
	$(PYTHON) scripts/extblock.py build/layout/integ2_magic.gds $@

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# Runs outside CI, each at two simulations at a time; neither is part of all, test or .ci/run
.PHONY: crossings thd-breakdown

crossings: netlist
	$(PYTHON) scripts/crossings.py

THD_BREAKDOWN := build/thd_breakdown

thd-breakdown: netlist
	signoff sim $(CONFIG) unit --corner slow --samples 0 -j 2 --out $(THD_BREAKDOWN)/unit
	signoff sim $(CONFIG) thd --corner slow --samples 5 -j 2 --out $(THD_BREAKDOWN)/thd
	for run in $(THD_BREAKDOWN)/thd/spec/thd/*/; do \
	  echo "cmfb $$run"; $(PYTHON) -m olegd.transient cmfb $$run/thd.raw || exit 1; done
	signoff sim crossings/crossings.toml ota_distortion --corner slow --at swing_vpk=0.5,0.7,0.825 \
	  --samples 0 -j 2 --out $(THD_BREAKDOWN)/ota
	signoff sim crossings/crossings.toml unit ota_distortion --corner slow --samples 5 -j 2 \
	  --out $(THD_BREAKDOWN)/mismatch

# Datasheet plots from the last whole sign-off run; not part of all
.PHONY: plots

plots:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/bessel doc

# Records on the model, two runs at a time unless RECORDS_JOBS says otherwise; not part of all
.PHONY: model-records

model-records: netlist layout
	$(PYTHON) scripts/model_records.py

# The datasheet's table of rows from the last whole sign-off run; not part of all
.PHONY: datasheet-table

datasheet-table:
	$(PYTHON) scripts/datasheet_table.py build/signoff/bessel doc/datasheet.md
