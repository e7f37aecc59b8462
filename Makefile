PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# ngspice runs side by side; empty means one for each core
JOBS ?=
JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS))

.PHONY: all tables pelgrom characterise benchmark schematic views rebuilt netlist layout signoff pytest test review lock clean

all:
	$(MAKE) --no-print-directory characterise
	$(MAKE) --no-print-directory views
	$(MAKE) --no-print-directory signoff

# Device tables and the mismatch fit
tables:
	$(PYTHON) -m skims tables $(JOBS_FLAG)

pelgrom:
	$(PYTHON) -m skims pelgrom $(JOBS_FLAG)

characterise: tables pelgrom

# Wall time of both builds, one after the other
benchmark:
	@echo "benchmark: $(if $(JOBS),$(JOBS),$$(nproc)) ngspice runs side by side"
	@TIMEFORMAT="benchmark: tables took %R s"; time $(PYTHON) -m skims tables $(JOBS_FLAG) > /dev/null
	@TIMEFORMAT="benchmark: pelgrom took %R s"; time $(PYTHON) -m skims pelgrom $(JOBS_FLAG) > /dev/null

# Generated views
schematic:
	$(PYTHON) -m skims schematic

views: netlist layout rebuilt

rebuilt:
	$(PYTHON) -m skims schematic --out build/views/xschem

# xschem can exit 1 without writing anything when HOME has no .xschem folder.
# The -r flag keeps its messages on stdout when it runs without a terminal.
netlist:
	mkdir -p "$(HOME)/.xschem" build/xschem
	rm -f build/xschem/power_stage.spice
	xschem -r -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set lvs_netlist 1; set top_subckt 1; set undo_type memory' \
	  -o build/xschem -N power_stage.spice xschem/power_stage.sch < /dev/null
	test -s build/xschem/power_stage.spice || { echo "netlist: xschem wrote no build/xschem/power_stage.spice" >&2; exit 1; }
	grep -q '^\.subckt power_stage ' build/xschem/power_stage.spice || { echo "netlist: no .subckt power_stage in build/xschem/power_stage.spice" >&2; exit 1; }

# Magic exits 0 even when its script stops on a Tcl error, so its log is
# searched for the error and the output files are checked.
layout:
	rm -rf build/layout/units build/gds/power_stage.gds
	mkdir -p build/layout/units build/gds
	cd build/layout/units && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/skims/layout/units.tcl < /dev/null 2>&1 | tee magic.log
	! grep -q '^Error parsing' build/layout/units/magic.log || { echo "layout: skims/layout/units.tcl stopped on an error" >&2; exit 1; }
	ls build/layout/units/*.gds > /dev/null 2>&1 || { echo "layout: Magic wrote no unit GDS into build/layout/units" >&2; exit 1; }
	$(PYTHON) -m skims layout
	test -s build/gds/power_stage.gds || { echo "layout: build/gds/power_stage.gds is missing" >&2; exit 1; }

# Sign-off
signoff:
	signoff run signoff/limiter.toml

# Tests
pytest:
	$(PYTHON) -m pytest -q || { status=$$?; if [ $$status -eq 5 ]; then echo "pytest: no tests were collected" >&2; fi; exit $$status; }

test:
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory characterise
	$(MAKE) --no-print-directory views
	$(MAKE) --no-print-directory signoff

# Review decks, outside make test
review:
	bash doc/review/run.sh

# Copies the locked specification. CI never calls this target.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
