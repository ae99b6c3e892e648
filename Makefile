SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIG := signoff/atalum.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := build/signoff/atalum.sim.channel/spec/channel build/signoff/atalum.sim.transfer/spec/transfer
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
CORNER ?= tt
# the drawn blocks, each from its own script layout/BLOCK.py
DRAWN := sccore pixel colbias lshift
# Signoff workers take half the cores (two at the least), and leave the rest to the second
# simulation that each channel, hysteresis and model run starts. With three workers for
# four cores the six channel runs, which start together, ran twelve simulations on eight
# cores and took half as long again as alone, too near their time-out.
JOBS ?= $(shell cores=$$(nproc); echo $$(( cores / 2 > 2 ? cores / 2 : 2 )))

# the layout scripts import each other; no bytecode is left beside them
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all plot-tools layout-tools channel transfer plot plots layout check tests rules signoff blocks crossings costs mismatch clean

all: plot

# gnuplot draws the plots and KLayout's Python module the layout; each is installed where
# it is missing (Debian's gnuplot-nox, the klayout package from PyPI)
plot-tools:
	@command -v gnuplot > /dev/null || { \
	    sudo=""; [ "$$(id -u)" -eq 0 ] || sudo="sudo"; \
	    $$sudo env DEBIAN_FRONTEND=noninteractive apt-get update -q && \
	    $$sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }

layout-tools:
	@$(PYTHON_EXE) -c "import klayout.db, klayout.lay" 2> /dev/null || \
	    $(PYTHON_EXE) -m pip install -q klayout

channel: layout
	$(SIGNOFF) sim $(CONFIG) channel --corner tt -j 2

transfer: layout
	$(SIGNOFF) sim $(CONFIG) transfer --corner tt -j 2

plot: plot-tools channel transfer
	tclsh doc/plot/transfer.tcl build/plot $(RUNS)
	mkdir -p build/doc
	gnuplot -e "data='build/plot'; output='build/doc/transfer.png'" doc/plot/transfer.gp

# the committed plots, from the run folders of a whole signoff run (make signoff, or .ci/run)
SPEC ?= build/signoff/atalum/spec
FIGURES := transfer settle loop knee

plots: plot-tools layout
	tclsh doc/plot/transfer.tcl build/plot $(SPEC)/channel $(SPEC)/transfer
	tclsh doc/plot/figures.tcl $(SPEC) build/plot
	mkdir -p build/doc
	for figure in $(FIGURES); do \
	    gnuplot -e "data='build/plot'; output='build/doc/$$figure.png'" doc/plot/$$figure.gp || exit 1; \
	done
	for block in $(DRAWN); do \
	    $(PYTHON_EXE) doc/plot/layout.py build/layout/$$block.gds build/doc/layout_$$block.png || exit 1; \
	done
	for figure in $(FIGURES) $(DRAWN:%=layout_%); do cp build/doc/$$figure.png doc/$$figure.png; done

layout: $(DRAWN:%=build/layout/%.gds)

# The kit's PCell library writes each preprocessed module to a fixed name in the temporary
# folder and removes it after loading, so two layouts drawn at once (the faults' builds) can
# load each other's half-written or removed files. Each run gets a temporary folder of its own.
build/layout/%.gds: layout/%.py $(wildcard layout/*.py) | layout-tools
	@scratch=$$(mktemp -d) && echo "TMPDIR=$$scratch $(PYTHON_EXE) $< $@" && \
	    TMPDIR=$$scratch $(PYTHON_EXE) $< $@; status=$$?; rm -rf $$scratch; exit $$status

check: tests layout rules signoff

tests:
	tclsh tests/all.tcl

rules: layout
	@status=0; \
	for block in $(DRAWN); do \
	    echo "$(PYTHON_EXE) layout/rules.py build/layout/$$block.gds"; \
	    $(PYTHON_EXE) layout/rules.py build/layout/$$block.gds || status=1; \
	done; \
	exit $$status

signoff:
	@status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

blocks:
	@status=0; \
	for bench in $(BLOCKS); do $(SIGNOFF) sim benches/blocks/blocks.toml $$bench --corner $(CORNER) || status=1; done; \
	exit $$status

# records outside CI; each run's log is kept under build/records
crossings: layout
	mkdir -p build/records
	$(SIGNOFF) sim benches/crossings/blocks.toml ota_gain comparator_cin comparator_trip pixel_column \
	    -j 4 --out build/records/crossings_blocks 2>&1 | tee build/records/crossings_blocks.log
	$(SIGNOFF) sim benches/crossings/core.toml transfer settle noise \
	    -j 8 --out build/records/crossings_core 2>&1 | tee build/records/crossings_core.log

# the column step's settling and the sink's start-up at the three corners
costs: layout
	mkdir -p build/records
	$(SIGNOFF) sim benches/costs/costs.toml column bias \
	    -j 6 --out build/records/costs 2>&1 | tee build/records/costs.log

mismatch: layout
	mkdir -p build/records
	$(SIGNOFF) sim benches/mismatch/mismatch.toml transfer_knee \
	    -j 8 --out build/records/mismatch 2>&1 | tee build/records/mismatch.log

clean:
	rm -rf build

.PHONY: lshift-worst

# the level shifter at its own worst case (ss, 3.6 V, -20 C, VDDL 1.08 V), outside CI
lshift-worst: layout
	mkdir -p build/records
	@status=0; \
	$(SIGNOFF) sim benches/crossings/lshift.toml lshift \
	    --out build/records/lshift_worst > build/records/lshift_worst.log 2>&1 || status=1; \
	cat build/records/lshift_worst.log; \
	exit $$status

.PHONY: schematic

# the benches of the core on its schematic at every corner, for the datasheet's schematic column
schematic:
	mkdir -p build/records
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) transfer knee settle loop noise supply --schematic -j 2 \
	    --out build/records/schematic > build/records/schematic.log 2>&1 || status=1; \
	cat build/records/schematic.log; \
	exit $$status

.PHONY: model-bench model-transfer model-dr

# the model's parameters from its own bench at tt in both ranges. A missed row is noted and
# the records go on, since they need only the parameter files, which they check.
model-bench: layout
	mkdir -p build/records/model
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 3 --out build/records/model/bench \
	    > build/records/model/bench.log 2>&1 || echo "model bench: a row missed or a run failed"
	cat build/records/model/bench.log

model-transfer: model-bench
	tclsh benches/model/records.tcl transfer build/records/model/bench/spec/model build/records/model \
	    > build/records/model/transfer.log 2>&1; status=$$?; cat build/records/model/transfer.log; exit $$status

model-dr: model-bench
	tclsh benches/model/records.tcl noise build/records/model/bench/spec/model build/records/model \
	    > build/records/model/noise.log 2>&1; status=$$?; cat build/records/model/noise.log; exit $$status
