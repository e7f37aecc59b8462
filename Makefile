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

.PHONY: all tables pelgrom characterise benchmark size schematic views rebuilt netlist layout metal signoff predictions published pytest test review overload lock clean

all:
	$(MAKE) --no-print-directory characterise
	$(MAKE) --no-print-directory views
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory predictions
	$(MAKE) --no-print-directory published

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

# Sizing of the limiter, from the tables and the mismatch fit
size:
	$(PYTHON) -m skims size $(JOBS_FLAG)

# Generated views
schematic:
	$(PYTHON) -m skims schematic

views: netlist layout rebuilt

rebuilt:
	$(PYTHON) -m skims size --out build/views/design/limiter.json $(JOBS_FLAG)
	$(PYTHON) -m skims schematic --out build/views/xschem

# xschem can exit 1 without writing anything when HOME has no .xschem folder.
# The -r flag keeps its messages on stdout when it runs without a terminal.
# The kit's xschemrc empties XSCHEM_LIBRARY_PATH, so our own folder is appended
# after it is read, and our cells are placed by their bare symbol names.
# xschem exits 0 even when it cannot find a symbol, so the netlist is searched
# for its IS MISSING comment.
define xschem_netlist
rm -f build/xschem/$(1).spice
xschem -r -n -s -q -x --rcfile $(XSCHEMRC) \
  --tcl 'set lvs_netlist 1; set top_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH {:$(CURDIR)/xschem}' \
  -o build/xschem -N $(1).spice xschem/$(1).sch < /dev/null
test -s build/xschem/$(1).spice || { echo "netlist: xschem wrote no build/xschem/$(1).spice" >&2; exit 1; }
! grep -q 'IS MISSING' build/xschem/$(1).spice || { echo "netlist: xschem could not find a symbol of xschem/$(1).sch" >&2; exit 1; }
for cell in $(2); do grep -q "^\.subckt $$cell " build/xschem/$(1).spice || { echo "netlist: no .subckt $$cell in build/xschem/$(1).spice" >&2; exit 1; }; done
endef

# cells that the limiter's netlist must hold
LIMITER_CELLS := limiter power_stage bias sense_amp reference_amp error_amp reference comparison sense_copy preset regulator set_release

netlist:
	mkdir -p "$(HOME)/.xschem" build/xschem
	$(call xschem_netlist,power_stage,power_stage)
	$(call xschem_netlist,limiter,$(LIMITER_CELLS))
	$(call xschem_netlist,bias,bias)
	$(call xschem_netlist,reference,reference reference_amp)
	$(call xschem_netlist,comparison,comparison)
	$(call xschem_netlist,sense_copy,sense_copy)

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
	$(MAKE) --no-print-directory metal

# Current in the power stage's metal against the kit's ratings
metal:
	$(PYTHON) -m skims metal

# Sign-off
signoff:
	signoff run signoff/limiter.toml

# The sizing's predictions against the last sign-off run
predictions:
	$(PYTHON) -m skims predictions

# The published design beside ours, from the sweep runs of the last sign-off
# run. PUBLISHED_PLOT=doc/published.png writes the committed figure.
PUBLISHED_PLOT ?= build/published/published.png
published:
	$(PYTHON) -m skims published --runs build/signoff/limiter/spec/sweep --out $(PUBLISHED_PLOT)

# Tests
pytest:
	$(PYTHON) -m pytest -q || { status=$$?; if [ $$status -eq 5 ]; then echo "pytest: no tests were collected" >&2; fi; exit $$status; }

# The sizing tests read the full tables, so the characterisation comes first.
test:
	$(MAKE) --no-print-directory characterise
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory views
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory predictions
	$(MAKE) --no-print-directory published

# Review decks, outside make test
review:
	bash doc/review/run.sh

# Overload benches at five corners, outside make test, one bench at a time
# because two runs of one bench share its folder. signoff sim exits 1 when a
# row is missed, as the overload rows are on the present design, so its status
# is not taken. The table build/overload/figures.md, a row for each figure and
# a column for each corner, fails the target instead when a run printed no
# figures or a figure is missing.
OVERLOAD_BENCHES := overload_held overload_second overload_ramp overload_dwell overload_low_step overload_reversal
OVERLOAD_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold

overload:
	rm -rf build/overload
	mkdir -p build/overload
	for bench in $(OVERLOAD_BENCHES); do \
	  signoff sim signoff/limiter.toml $$bench --schematic --corner $(OVERLOAD_CORNERS) $(if $(JOBS),-j $(JOBS)) \
	    > build/overload/$$bench.log 2>&1 || true; \
	  cat build/overload/$$bench.log; \
	done
	awk -v benches="$(OVERLOAD_BENCHES)" -v corners=$(OVERLOAD_CORNERS) ' \
	  $$2 ~ /:$$/ { \
	    corner = substr($$2, 1, length($$2) - 1); ran[$$1, corner] = 1; rest = $$0; sub(/^[^:]*: /, "", rest); \
	    count = split(rest, pairs, ", "); \
	    for (i = 1; i <= count; i++) { \
	      if (pairs[i] !~ /^[A-Za-z0-9_]+=[^=]+$$/) { print FILENAME ": " $$0 > "/dev/stderr"; failed++; continue } \
	      split(pairs[i], part, "="); key = $$1 "." part[1]; \
	      if (!(key in seen)) { seen[key] = 1; order[++rows] = key } \
	      value[key, corner] = part[2] \
	    } \
	  } \
	  END { \
	    columns = split(corners, names, ","); header = "| Figure |"; rule = "|---|"; \
	    for (c = 1; c <= columns; c++) { header = header " " names[c] " |"; rule = rule "---|" } \
	    print header; print rule; \
	    for (r = 1; r <= rows; r++) { \
	      line = "| " order[r] " |"; \
	      for (c = 1; c <= columns; c++) { \
	        if ((order[r], names[c]) in value) line = line " " value[order[r], names[c]] " |"; \
	        else { line = line " missing |"; failed++ } \
	      } \
	      print line \
	    } \
	    count = split(benches, bench, " "); \
	    for (b = 1; b <= count; b++) for (c = 1; c <= columns; c++) \
	      if (!((bench[b], names[c]) in ran)) { print bench[b] " printed nothing at " names[c] > "/dev/stderr"; failed++ } \
	    exit (failed > 0) \
	  }' $(foreach bench,$(OVERLOAD_BENCHES),build/overload/$(bench).log) > build/overload/figures.md
	cat build/overload/figures.md

# Copies the locked specification. CI never calls this target.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
