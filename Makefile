SHELL := bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
COSIM := build/cosim/catcal_ctrl.so
RTL := rtl/catcal_ctrl.sv rtl/catcal_ctrl_cosim.sv

.PHONY: all sim test pytest signoff pending logic clean

all: $(COSIM)

# vlnggen names its library after a .v source, so the .sv sources leave it as ".so"
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cp $(RTL) build/cosim/
	cd build/cosim && ngspice vlnggen catcal_ctrl_cosim.sv catcal_ctrl.sv > vlnggen.log 2>&1
	test -f build/cosim/.so || { tail -n 20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

sim: all
	signoff sim signoff/catcal_ota.toml system --corner tt --samples 0

logic:
	bash tb/logic.sh

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs and the pending list is printed before the verdict counts
signoff: all
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending: not met or not built yet"; cat signoff/pending

test: pytest signoff

clean:
	rm -rf build
