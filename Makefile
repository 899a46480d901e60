# anitrak: benches through signoff, measurement tests, and the sequencer for d_cosim
PYTHON ?= python3
SIGNOFF ?= signoff
# Icarus 13 to match the vvp runtime that ngspice loads; Debian's 12 in /usr/bin is refused
IVERILOG ?= /usr/local/bin/iverilog
CONFIG := signoff/anitrak.toml
# every configuration in signoff/, the whole circuit first, then each drawn block alone
CONFIGS := $(CONFIG) $(sort $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml)))
SIM_BENCHES := function sfdr noise settle power
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BLOCKS := anitrak_hcap anitrak_rnet anitrak_switch anitrak_gm
MERGED_BLOCKS := anitrak_gm anitrak_switch

.PHONY: all seq layout layout-png sim test check crossed nyquist power-split datasheet sfdr-mismatch records clean

all: seq

# the sequencer that the test-mode bench runs in Icarus through d_cosim
build/seq/anitrak_seq.vvp: rtl/anitrak_seq.sv
	mkdir -p build/seq
	$(IVERILOG) -g2012 -o $@ $<

seq: build/seq/anitrak_seq.vvp

# drawn blocks: each script runs in build/layout and writes CELL.mag and CELL.gds there
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 \
	  || { cat $*.log; exit 1; }
	test -s $@ || { cat build/layout/$*.log; echo "$* wrote no GDS"; exit 1; }

layout: $(LAYOUT_BLOCKS:%=build/layout/%.gds) $(MERGED_BLOCKS:%=build/extracted/%.spice)

# Magic's netlist with each finger a device made every whole-circuit run about five times slower, so the
# whole-circuit benches take this one, whose parallel fingers are merged back into the schematic's form.
# Magic's own merge was not used, because it sums the junction areas of some devices and not of others.
build/extracted/%.spice: build/layout/%.gds layout/extract.tcl layout/merge_fingers.py
	mkdir -p build/extracted
	cd build/extracted && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl > $*.log 2>&1 \
	  || { cat $*.log; exit 1; }
	test -s build/extracted/$*.raw.spice || { cat build/extracted/$*.log; echo "$* extracted no netlist"; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.raw.spice $@

# the committed pictures of the drawn blocks
layout/%.png: build/layout/%.gds layout/plot.py
	$(PYTHON_KLAYOUT) layout/plot.py $< $@ 800

layout-png: $(LAYOUT_BLOCKS:%=layout/%.png)

# whole track-and-hold at typical
sim: seq layout
	$(SIGNOFF) sim $(CONFIG) $(SIM_BENCHES) --corner tt --samples 0

# measurement tests, then the whole sign-off over every corner
check:
	$(PYTHON) -m pytest -q tests

# A configuration that fails does not stop the others, but fails the target at the end.
test: seq layout check
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# crossed corners of the operating ranges, outside CI
crossed: seq layout
	$(SIGNOFF) run corners/anitrak_crossed.toml

# SFDR at four tones across the first Nyquist zone and the hold-mode feedthrough, at the locked corners,
# outside CI
nyquist: seq layout
	$(SIGNOFF) run corners/anitrak_nyquist.toml

# each block's supply current in normal mode at tt beside the power bench's total, outside CI
power-split: seq layout
	$(SIGNOFF) run corners/anitrak_power_split.toml

# Datasheet figures at the locked corners, core drawn and extracted, and their plots, outside CI. The plots
# are made even when a row fails.
DATASHEET_JOBS ?= $(shell nproc)
datasheet: seq layout
	@status=0; $(SIGNOFF) run -j $(DATASHEET_JOBS) corners/anitrak_datasheet.toml || status=1; \
	$(PYTHON) doc/plots/datasheet_plots.py build/signoff/anitrak_datasheet doc/plots || status=1; exit $$status

# SFDR with 10 fixed-seed mismatch samples at ff_hot and ss_hot, outside CI
sfdr-mismatch: seq layout
	$(SIGNOFF) run -j $(DATASHEET_JOBS) corners/anitrak_sfdr_mismatch.toml

# Records too long for CI: SFDR across the first Nyquist zone and a long spectrum from the model, with
# transistor points, and the datasheet's plots in doc/plots
records: seq layout
	$(PYTHON) model/records.py --out build/records --plots doc/plots

clean:
	rm -rf build
