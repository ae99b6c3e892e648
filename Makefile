SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIG := signoff/atalum.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := build/signoff/atalum.sim.channel/spec/channel build/signoff/atalum.sim.transfer/spec/transfer
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
CORNER ?= tt

.PHONY: all tools channel transfer plot plots layout check tests rules signoff blocks clean

all: plot

# gnuplot draws the plots; Debian's gnuplot-nox is installed where it is missing
tools:
	@command -v gnuplot > /dev/null || { \
	    sudo=""; [ "$$(id -u)" -eq 0 ] || sudo="sudo"; \
	    $$sudo env DEBIAN_FRONTEND=noninteractive apt-get update -q && \
	    $$sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }

channel:
	$(SIGNOFF) sim $(CONFIG) channel --corner tt -j 2

transfer:
	$(SIGNOFF) sim $(CONFIG) transfer --corner tt -j 2

plot: tools channel transfer
	tclsh doc/plot/transfer.tcl build/plot $(RUNS)
	mkdir -p build/doc
	gnuplot -e "data='build/plot'; output='build/doc/transfer.png'" doc/plot/transfer.gp

# the committed plots, from fresh runs
plots: plot layout
	cp build/doc/transfer.png doc/transfer.png

layout: build/layout/sccore.gds

build/layout/sccore.gds: $(wildcard layout/*.py)
	$(PYTHON_EXE) layout/sccore.py $@

check: tests layout rules signoff

tests:
	tclsh tests/all.tcl

rules: build/layout/sccore.gds
	$(PYTHON_EXE) layout/rules.py $<

signoff:
	@status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config -j 8 || status=1; done; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

blocks:
	@status=0; \
	for bench in $(BLOCKS); do $(SIGNOFF) sim benches/blocks/blocks.toml $$bench --corner $(CORNER) || status=1; done; \
	exit $$status

clean:
	rm -rf build
