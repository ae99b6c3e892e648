SIGNOFF ?= signoff
CONFIG := signoff/atalum.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := build/signoff/atalum.sim.channel/spec/channel build/signoff/atalum.sim.transfer/spec/transfer
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
CORNER ?= tt

.PHONY: all channel transfer plot check tests signoff blocks clean

all: plot

channel:
	$(SIGNOFF) sim $(CONFIG) channel --corner tt -j 2

transfer:
	$(SIGNOFF) sim $(CONFIG) transfer --corner tt -j 2

plot: channel transfer
	tclsh doc/plot/transfer.tcl build/plot $(RUNS)
	gnuplot -e "data='build/plot'; output='doc/transfer.png'" doc/plot/transfer.gp

check: tests signoff

tests:
	tclsh tests/all.tcl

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
