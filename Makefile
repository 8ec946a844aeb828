# bro-bitline build

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells rtl logic layout probes test layout-rules flow pattern probe cell-leak sleep-split wake-fast write-loads samples samples-snm samples-sense samples-write bfr-runs bfr crossings characterize datasheet skewed cosim-delays column-loads clean

all: cells rtl layout

cells: $(NETLISTS)

# xschem needs its user folder before a batch netlist, and undo in memory when many start at once
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/cells --netlist_filename $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# the drawn column and the schematic that LVS holds it to
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
COLUMN_LEAVES := bitcell header prech_write sense_amp

layout: build/layout/column.gds build/cells/column.spice

build/layout/column.gds: layout/column.tcl layout/periphery.tcl layout/bitcell.tcl spice/column.sp $(COLUMN_LEAVES:%=build/cells/%.spice)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl > build/layout/column.log 2>&1 || { cat build/layout/column.log; exit 1; }
	@grep -q '^drc: 0 rules broken' build/layout/column.log || { grep -A40 '^drc:' build/layout/column.log; echo "Magic DRC errors in the column"; exit 1; }

build/cells/column.spice: spice/column.sp $(COLUMN_LEAVES:%=build/cells/%.spice)
	cat $(COLUMN_LEAVES:%=build/cells/%.spice) spice/column.sp > $@

rtl: build/rtl/player.vvp

# one image serves every sequence, which a bench names with the +sequence: plusarg
build/rtl/player.vvp: benches/player.sv rtl/controller.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ benches/player.sv rtl/controller.sv

# the controller's own Icarus benches: the macro model bench and the reset test
logic:
	python3 scripts/logic_bench.py

# generated bench includes, committed with their generator
probes: scripts/gen_cell_probes.py
	python3 scripts/gen_cell_probes.py

# Python for the measurement scripts and the model
VENV := build/venv
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy scipy matplotlib pytest klayout

# the load that one extracted column puts on each control line, for the write decks that stand
# in for the other columns (the model bench fails while it is out of date)
column-loads: layout
	signoff extract signoff/bitline.toml column --out build/signoff/extract --to build/extracted
	python3 scripts/gen_column_loads.py build/extracted/column.spice

# the committed picture of the column, drawn from the built layout
doc/column_layout.png: build/layout/column.gds scripts/plot_layout.py $(VENV)/bin/python
	$(VENV)/bin/python scripts/plot_layout.py $< $@ --width 500 --height 1700

test: $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q tests

# LU.b and wide-metal spacing on the drawn column, beside the kit's DRC
layout-rules: $(VENV)/bin/python build/layout/column.gds
	$(VENV)/bin/python scripts/layout_rules.py build/layout/column.gds --top column

# the controller through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	python3 flow/run_flow.py

# the typical pattern on transistors, controller co-simulated
pattern: all $(VENV)/bin/python
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/bitline.toml pattern --corner tt --at vdd=1.2

# recorded runs outside CI, on benches that no row of the configuration names
build/extra.toml: signoff/bitline.toml
	@mkdir -p build
	printf 'include = "signoff/bitline.toml"\n' > $@
	printf '[[bench]]\nname = "probe"\ndeck = "benches/probe.sp"\npost = "python3 scripts/pattern_check.py tests/cases/probe.seq"\n' >> $@
	printf '[[bench]]\nname = "cell_leak"\ndeck = "benches/cell_leak.sp"\n' >> $@
	printf '[[bench]]\nname = "periphery_leak"\ndeck = "benches/periphery_leak.sp"\n' >> $@
	printf '[[bench]]\nname = "read_leak"\ndeck = "benches/read_leak.sp"\n' >> $@
	printf '[[bench]]\nname = "sleep_split"\ndeck = "benches/sleep_split.sp"\npost = "python3 scripts/sleep_split.py"\n' >> $@
	printf '[[bench]]\nname = "header_leak"\ndeck = "benches/header_leak.sp"\n' >> $@

# four accesses at ss, 0.90 V: CPU seconds and Newton iterations of the whole macro, from run.log
probe: all $(VENV)/bin/python build/extra.toml
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim build/extra.toml probe --corner ss --at vdd=0.9

# one cell's leakage in both data states at ff, 85 C, 1.32 V, the column periphery's asleep,
# one settled header with its column's cells, and the read path's with its bitlines settled
cell-leak: cells build/extra.toml
	signoff sim build/extra.toml cell_leak --corner ff
	signoff sim build/extra.toml periphery_leak --corner ff
	signoff sim build/extra.toml header_leak --corner ff
	signoff sim build/extra.toml read_leak --corner ff

# The assist share at its weakest: slow transistors, the MIM capacitor at its low corner (0.9)
# and the wire loads 20% over their estimate (0.9 x 1.333)
write-loads: all $(VENV)/bin/python build/crossings.toml
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim build/crossings.toml write --corner ss_cap_low --at wire_extra=0.333 --out build/runs/write-loads

# sleep leakage of the whole macro by block and supply at ff, 85 C, 1.32 V
sleep-split: all $(VENV)/bin/python build/extra.toml
	python3 scripts/split_supplies.py
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim build/extra.toml sleep_split --corner ff

# the wake at the shortest clock of the benches, ss, 0.90 V
wake-fast: all $(VENV)/bin/python
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/bitline.toml wake --corner ss --at vdd=0.9 --at period=8n --out build/signoff/wake-fast

# 300-sample mismatch runs with a second seed, kept in Recorded runs
SAMPLE_RUN = PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/bitline.toml --samples 300 --seed 2 -j $(SAMPLE_CORES)
SAMPLE_CORES ?= 2

samples: samples-snm samples-sense samples-write

samples-snm: cells $(VENV)/bin/python
	$(SAMPLE_RUN) --out build/samples/snm snm

samples-sense: cells $(VENV)/bin/python
	$(SAMPLE_RUN) --out build/samples/sense sense --corner ss --at vdd=0.9

samples-write: cells $(VENV)/bin/python
	$(SAMPLE_RUN) --out build/samples/write write_mismatch --corner ss --at vdd=0.9

# 30-sample spreads at both ends of both ranges for the bit-failure rate, each margin at its
# worst corner: read SNM at ff, 85 C, sensing and write at ss, -40 C
BFR_SUPPLIES = 0.9,1.0,1.08,1.32
BFR_RUN = PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/bitline.toml --samples 30 -j $(SAMPLE_CORES)
BFR_VALUES = build/bfr/snm/spec/values.csv build/bfr/sense/spec/values.csv build/bfr/write/spec/values.csv

bfr-runs: all $(VENV)/bin/python
	$(BFR_RUN) --out build/bfr/snm snm --corner ff --at temp=85 --at vdd=$(BFR_SUPPLIES)
	$(BFR_RUN) --out build/bfr/sense sense --corner ss --at vdd=$(BFR_SUPPLIES)
	$(BFR_RUN) --out build/bfr/write write_mismatch --corner ss --at vdd=$(BFR_SUPPLIES)

# the committed table and picture of the bit-failure rate, from BFR_VALUES
bfr: $(VENV)/bin/python
	$(VENV)/bin/python model/bit_failure.py $(BFR_VALUES)

# supply and capacitor crossings outside CI, kept in Recorded runs
# The cap corner scales the MIM capacitors and the wire estimates together, so the assist share
# is run with the transistor corner's opposite.
CROSS_RUN = PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim build/crossings.toml
CROSS_BENCHES = write wake sense
CROSS_JOBS ?= 2

build/crossings.toml: signoff/bitline.toml
	@mkdir -p build
	printf 'include = "signoff/bitline.toml"\n' > $@
	printf '[[corner]]\nname = "ss_vddl_high"\nprocess = "ss"\nvdd = 0.9\ntemp = -40\nres = "wcs"\ncap = "wcs"\nhbt = "wcs"\nparams = {vddl = 1.32}\n' >> $@
	printf '[[corner]]\nname = "ff_vddl_low"\nprocess = "ff"\nvdd = 0.9\ntemp = 85\nres = "bcs"\ncap = "bcs"\nhbt = "bcs"\nparams = {vddl = 1.08}\n' >> $@
	printf '[[corner]]\nname = "fs_vdd_high"\nprocess = "fs"\nvdd = 1.32\ntemp = 85\nparams = {vddl = 1.08}\n' >> $@
	printf '[[corner]]\nname = "sf_vdd_high"\nprocess = "sf"\nvdd = 1.32\ntemp = -40\nparams = {vddl = 1.08}\n' >> $@
	printf '[[corner]]\nname = "ss_cap_low"\nprocess = "ss"\nvdd = 0.9\ntemp = -40\nres = "wcs"\ncap = "bcs"\nhbt = "wcs"\nparams = {vddl = 1.08}\n' >> $@
	printf '[[corner]]\nname = "ff_cap_high"\nprocess = "ff"\nvdd = 0.9\ntemp = 85\nres = "bcs"\ncap = "wcs"\nhbt = "bcs"\nparams = {vddl = 1.32}\n' >> $@

crossings: all $(VENV)/bin/python build/crossings.toml
	@mkdir -p build/crossings
	( for bench in $(CROSS_BENCHES); do \
	    echo "$$bench ss_vddl_high 0.9"; echo "$$bench ff_vddl_low 0.9"; \
	    echo "$$bench fs_vdd_high 1.32"; echo "$$bench sf_vdd_high 1.32"; done; \
	  echo "write ss_cap_low 0.9"; echo "write ff_cap_high 0.9" ) | \
	xargs -P $(CROSS_JOBS) -L 1 sh -c '$(CROSS_RUN) $$0 --corner $$1 --at vdd=$$2 --samples 0 -j 1 \
	  --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; \
	  echo "$$0 $$1: $$(tail -n 1 build/crossings/$$0-$$1.log)"'

# co-simulation at the routed controller's extreme output skews, kept in Recorded runs
SKEW_JOBS ?= 4

skewed: all flow $(VENV)/bin/python
	$(VENV)/bin/python scripts/skewed_decks.py
	@mkdir -p build/skewed/runs
	for case in ss_wlen_early:ss ss_wlen_late:ss ff_wlen_early:ff ff_wlen_late:ff; do echo $$case; done | \
	xargs -P $(SKEW_JOBS) -I CASE sh -c 'name=$${0%%:*}; corner=$${0##*:}; \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim build/skewed.toml skewed_$$name --corner $$corner \
	  --at vdd=0.9,1.08 --samples 0 -j 1 --out build/skewed/runs/$$name > build/skewed/runs/$$name.log 2>&1; \
	  echo "$$name: $$(tail -n 1 build/skewed/runs/$$name.log)"' CASE

# the co-simulation's single delay of each corner, from the routed controller's timing
cosim-delays: flow $(VENV)/bin/python
	$(VENV)/bin/python scripts/cosim_delays.py

# datasheet characterisation outside CI: every corner at both temperature ends in both ranges.
# Its configuration triples the benches' time limits: away from 27 C the supply bench's
# operating point falls back on source stepping, and a tt run took up to 663 s against 10 minutes.
CHAR_RUN = PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim build/char.toml
CHAR_CORNERS = tt ss ff sf fs
CHAR_JOBS ?= 2

build/char.toml: signoff/bitline.toml
	@mkdir -p build
	printf 'include = "signoff/bitline.toml"\npatience = 3\n' > $@

# each line: bench, corner, run folder, mismatch samples, then the settings; the mismatch
# benches first, since each runs its samples one after the other
characterize: all $(VENV)/bin/python build/char.toml
	@mkdir -p build/characterize
	( echo "sense ss sense-ss 30 --at vdd=0.9"; \
	  for corner in $(CHAR_CORNERS); do echo "snm $$corner snm-$$corner 30 --at vdd=0.9 --at temp=-40,85"; done; \
	  echo "wake ss wake-ss 0 --at vdd=0.9,1.08"; \
	  for corner in $(CHAR_CORNERS); do for bench in access write; do \
	    echo "$$bench $$corner $$bench-$$corner 0 --at vdd=0.9,1.08 --at temp=-40,85"; done; done; \
	  echo "access ss access-ss-supply 0 --at vdd=0.95,1.0,1.2,1.32 --at temp=85"; \
	  echo "write ss write-ss-supply 0 --at vdd=0.95,1.0,1.2,1.32 --at temp=-40"; \
	  for corner in tt ff; do echo "supply $$corner supply-$$corner 0 --at vdd=0.9,1.2 --at temp=-40,85"; done; \
	  for corner in tt ff; do echo "sleep_settled $$corner sleep-$$corner 0 --at vdd=1.0,1.32 --at temp=85"; done ) | \
	xargs -P $(CHAR_JOBS) -L 1 sh -c 'bench=$$0 corner=$$1 name=$$2 samples=$$3; shift 3; \
	  $(CHAR_RUN) $$bench --corner $$corner --samples $$samples -j 1 "$$@" \
	  --out build/characterize/$$name > build/characterize/$$name.log 2>&1; \
	  echo "$$name: $$(tail -n 1 build/characterize/$$name.log)"'
	$(MAKE) datasheet

# tables and plots from the runs above; CHAR_VALUES may name a CI run's values file instead,
# with CHAR_VALUES_RUN naming that run
CHAR_VALUES ?= $(foreach run,sense-ss wake-ss $(CHAR_CORNERS:%=snm-%),build/characterize/$(run)/spec/values.csv)
CHAR_VALUES_RUN ?= make characterize
datasheet: $(VENV)/bin/python
	$(VENV)/bin/python scripts/datasheet.py build/characterize doc/datasheet.md \
	  $(CHAR_VALUES:%=--values %) --ci-name "$(CHAR_VALUES_RUN)"

clean:
	rm -rf build
