SHELL := bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
COSIM := build/cosim/catcal_ctrl.so
RTL := rtl/catcal_ctrl.sv rtl/catcal_ctrl_cosim.sv
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout sim test pytest centroid wires signoff pending logic flow noise-contributors crossings layout-png yield datasheet-figures clean

all: $(COSIM)

# vlnggen names its library after a .v source, so the .sv sources leave it as ".so"
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cp $(RTL) build/cosim/
	cd build/cosim && ngspice vlnggen catcal_ctrl_cosim.sv catcal_ctrl.sv > vlnggen.log 2>&1
	test -f build/cosim/.so || { tail -n 20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

BLOCKS := $(filter-out build/layout/catcal_ota.gds,$(LAYOUTS))
MACRO_NETLIST := spice/cc_bias.spice spice/cc_ota.spice spice/cc_trimdac.spice spice/cc_switches.spice \
	spice/cc_comparator.spice spice/catcal_ota.spice

# each script writes NAME.mag and NAME.gds into the folder it runs in; the macro's also writes its lef
layout: $(LAYOUTS) build/layout/catcal_ota.spice

build/layout/%.gds: layout/%.tcl $(wildcard layout/common/*.tcl)
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../$< < /dev/null > $*.log 2>&1
	test -f $@ || { tail -n 20 build/layout/$*.log; exit 1; }

build/layout/catcal_ota.gds: $(BLOCKS)

# the macro's netlist for lvs holds the blocks and the top level in one file, without the top level's
# wire estimates, which only the simulations of the undrawn top level carry
build/layout/catcal_ota.spice: $(MACRO_NETLIST)
	mkdir -p build/layout
	{ echo "* catcal_ota for lvs, written by make from spice/ without the wire estimates"; \
	  sed -e '/^\.include/d' -e '/^cw_/d' $^; } > $@

# pictures of the drawn blocks for the datasheet, committed
layout-png: $(patsubst build/layout/%.gds,doc/%.png,$(LAYOUTS))

doc/%.png: build/layout/%.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@

# both buffers calibrate themselves and play the tone at tt; the drawn blocks are simulated from their
# extraction
sim: all layout
	signoff sim signoff/catcal_ota.toml system --corner tt --samples 0
	signoff sim signoff/catcal_fd.toml fd_system --corner tt --samples 0

logic:
	bash tb/logic.sh

# catcal_ctrl through the stock OpenROAD flow at the slow and fast corners, into build/flow/
flow:
	bash flow/run.sh

# spreads over 10 seeds at each corner and the model's calibration yield, into doc/yield.md; about 30 minutes
yield: all layout
	$(PYTHON) datasheet/yield_record.py

# each block's shortest testbench at the crossings, into doc/crossings.md; CI does not run it
crossings: all layout
	$(PYTHON) crossings/report.py

# the datasheet's figures and curves on the extracted core, into doc/datasheet_figures.md and the
# plots; CI does not run it. The plots take the model's curve and yield from the last make yield
datasheet-figures: all layout
	$(PYTHON) datasheet/figures.py
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) datasheet/plots.py

pytest:
	$(PYTHON) -m pytest -q tests

# the macro's top-level wiring, extracted, against the wire estimates that the simulations of the
# blocks' configuration carry
wires: layout
	signoff extract signoff/catcal_ota_macro.toml catcal_ota
	for cell in $(patsubst build/layout/%.gds,%,$(BLOCKS)); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	$(PYTHON) -m catcal.wires

centroid: layout
	$(PYTHON) -m catcal.centroid $(patsubst build/layout/%.gds,layout/%.tcl,$(BLOCKS))

# the largest noise sources at ss_hot, named on the schematic
noise-contributors: all
	signoff sim design/schematic.toml noise_contributors --schematic --corner ss_hot --at cload=2p
	grep -h '^contributor' build/signoff/schematic.sim.noise_contributors/spec/noise_contributors/*/run.log

# every configuration runs, side by side, into a log of its own; the logs are printed in turn and the
# pending list after them. catcal_fd runs at a lower priority: catcal_ota's spec check is followed by
# fault runs that keep few cores busy, so it is made to end first, and catcal_fd fills the cores
# while those faults run
signoff: all layout
	@mkdir -p build/signoff-logs
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    name=$$(basename $$config .toml); rm -f build/signoff-logs/$$name.status; \
	    priority=0; test $$name = catcal_fd && priority=5; \
	    ( nice -n $$priority signoff run $$config > build/signoff-logs/$$name.log 2>&1; \
	      echo $$? > build/signoff-logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/signoff-logs/$$name.log; \
	    test "$$(cat build/signoff-logs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending: not met or not built yet"; cat signoff/pending

test: pytest centroid wires signoff

clean:
	rm -rf build
