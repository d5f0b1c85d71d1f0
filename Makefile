# weicds

CORNER ?= tt
TEMP ?= 27
VDD ?= 3.3
VDDL ?= 1.8
CONFIG := signoff/weicds.toml
VVP := build/rtl/weicds_seq.vvp

.PHONY: build sim noise wake check signoff crossings crossing-runs layout layout-png drc lvs pex model-check clean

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

# each block's shortest bench at the crossings of process, supply, temperature and passives
CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS := ss_cold ff_hot_low_supply ss_cold_low_passives ff_hot_high_passives
CROSSING_BENCHES := ls startup ctia_dc stability diffamp_step settle powerdown
CROSSING_EXTRAS := ss_cold_low_passives/inl_light
# the long inl_light run goes first, so the short ones fill the other two slots beside it
CROSSING_LOGS := $(CROSSING_EXTRAS:%=build/crossings/%.log) \
	$(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))

crossings: build
	rm -rf build/crossings
	start=$$(date +%s); $(MAKE) --no-print-directory -j3 crossing-runs; \
	echo "wall time $$(( $$(date +%s) - start )) s" > build/crossings/wall_time.txt
	tclsh scripts/crossings_table.tcl build/crossings runs/crossings.md "$(CROSSINGS)" "$(CROSSING_BENCHES)" "$(CROSSING_EXTRAS)"

crossing-runs: $(CROSSING_LOGS)

# A run that fails still leaves its log and exit status, so the table shows it.
build/crossings/%.log:
	@mkdir -p $(@D)
	@command="signoff sim $(CROSSINGS_CONFIG) $(*F) --corner $(*D) --out build/crossings/$*"; \
	echo "$$command"; echo "command: $$command" > $@; \
	$$command >> $@ 2>&1; echo "exit: $$?" >> $@

CORE_CONFIG := signoff/weicds_core.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the drawn core, from the Magic script; a failed draw leaves no GDS behind
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/weicds_core.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log; rm -f weicds_core.gds; exit 1; }
	@test -s build/layout/weicds_core.gds || { tail -20 build/layout/magic.log; echo "make layout: no GDS written"; exit 1; }

layout-png: layout
	klayout -zz -r layout/draw_png.py

drc:
	signoff run $(CORE_CONFIG) --only drc

lvs:
	signoff run $(CORE_CONFIG) --only lvs

pex:
	signoff extract $(CORE_CONFIG) weicds_core

model-check:
	@echo "make model-check: the real-number model is not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
