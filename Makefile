# flaquad build

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETDIR := build/netlist

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(NETDIR)/,$(addsuffix .spice,$(LEAVES)))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps netlists test pytest signoff line loop startup plots clean

# netlists, the line and the loop at the typical corner, and the plots. A missed row fails the job
# only after every run and plot is made, and the missed rows are listed at the end.
MAIN_RUNS := line loop

all: deps netlists
	@mkdir -p build/main
	@status=0; \
	for bench in $(MAIN_RUNS); do \
	  echo "signoff sim signoff/flaquad.toml $$bench --corner tt"; \
	  signoff sim signoff/flaquad.toml $$bench --corner tt > build/main/$$bench.txt 2>&1 || status=1; \
	  cat build/main/$$bench.txt; \
	done; \
	$(MAKE) --no-print-directory plots || status=1; \
	echo; echo "rows missed at tt:"; \
	grep -h '^row [a-z0-9_]*, missed' $(addprefix build/main/,$(addsuffix .txt,$(MAIN_RUNS))) || echo "none"; \
	if [ $$status -ne 0 ]; then echo "make: a run or a plot above did not pass (see build/main/)"; fi; \
	exit $$status

# Python packages that the benches, tests and plots import
deps:
	@python3 -c 'import numpy, pytest, matplotlib' 2>/dev/null || python3 -m pip install -q numpy pytest matplotlib

# netlist each leaf as a subcircuit
netlists: $(NETLISTS)

$(NETDIR)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	@echo "netlist $*"
	@cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(NETDIR) $*.sch > $(CURDIR)/$(NETDIR)/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $(NETDIR)/$*.log; exit 1; }
	@! grep -q '^\*\*\.subckt' $@ || { echo "$* netlisted without its subcircuit line"; exit 1; }

# unit tests beside signoff on every configuration, since the tests need one core for half a minute
test: deps netlists
	@$(MAKE) --no-print-directory -j2 pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

line: netlists
	signoff sim signoff/flaquad.toml line --corner tt

loop: netlists
	signoff sim signoff/flaquad.toml loop --corner tt

# the whole transistor loop from enable, three corners and both frequencies, one run a core
STARTUP_RUNS := $(foreach c,tt slow fast,$(foreach f,300 600,startup_$(c)_$(f)))

startup: netlists $(addprefix build/,$(addsuffix .log,$(STARTUP_RUNS)))
	@grep -H -E '^(lock_cycles|spe_ps|power_mw|cpu_min) =|loop:' $(addprefix build/,$(addsuffix .log,$(STARTUP_RUNS))) || true

build/startup_%.log: netlists
	@run=$*; corner=$${run%_*}; mhz=$${run#*_}; \
	eval $$(tclsh bench/hand_env.tcl $$corner build/startup/$$run) && \
	SIGNOFF_FREF_MHZ=$$mhz python3 model/loop.py startup > $@ 2>&1 || echo "startup $$run failed (see $@)"

# plots from the runs of `make line loop`: tuning curves, and the settling run's lock
plots:
	python3 model/plots.py tuning $(firstword $(shell find build/signoff/flaquad.sim.line -path '*tt*' -name line_bands.csv)) doc/tuning_tt.png
	python3 model/plots.py lock $(firstword $(shell find build/signoff/flaquad.sim.loop -path '*tt*600*' -name settling.txt)) 600 doc/lock_tt_600.png --title "settling run (behavioural line), schematic, tt, 600 MHz" --origin "the band choice"

clean:
	rm -rf build
