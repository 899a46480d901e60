# anitrak: benches through signoff, measurement tests, and the sequencer for d_cosim
PYTHON ?= python3
SIGNOFF ?= signoff
# Icarus 13 to match the vvp runtime that ngspice loads; Debian's 12 in /usr/bin is refused
IVERILOG ?= /usr/local/bin/iverilog
CONFIG := signoff/anitrak.toml
SIM_BENCHES := function sfdr noise settle power

.PHONY: all seq sim test check corners clean

all: seq

# the sequencer that the test-mode bench runs in Icarus through d_cosim
build/seq/anitrak_seq.vvp: rtl/anitrak_seq.sv
	mkdir -p build/seq
	$(IVERILOG) -g2012 -o $@ $<

seq: build/seq/anitrak_seq.vvp

# whole track-and-hold at typical
sim: seq
	$(SIGNOFF) sim $(CONFIG) $(SIM_BENCHES) --corner tt --samples 0

# measurement tests, then the whole sign-off over every corner
check:
	$(PYTHON) -m pytest -q tests

test: seq check
	$(SIGNOFF) run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
