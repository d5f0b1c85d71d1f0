# weicds

CORNER ?= tt
TEMP ?= 27
VDD ?= 3.3
VDDL ?= 1.8
CONFIG := signoff/weicds.toml
VVP := build/rtl/weicds_seq.vvp

.PHONY: build sim noise wake check signoff layout drc lvs pex model-check clean

build: $(VVP)

$(VVP): rtl/weicds_seq.sv rtl/weicds_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s weicds_seq_cosim -o $@ rtl/weicds_seq_cosim.sv rtl/weicds_seq.sv

# one 1200-slot frame and its read, at any process, temperature and supply
sim: build
	tclsh scripts/sim.tcl $(CORNER) $(TEMP) $(VDD) $(VDDL)

noise: build
	signoff sim $(CONFIG) noise --corner tt

wake: build
	signoff sim $(CONFIG) wake

check: build
	tclsh tests/all.tcl

signoff: build
	signoff run $(CONFIG)

layout drc lvs pex:
	@echo "make $@: the drawn core is not built yet (listed in signoff/pending)"; exit 1

model-check:
	@echo "make model-check: the real-number model is not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
