# weicds

CORNER ?= tt
TEMP ?= 27
VDD ?= 3.3
VDDL ?= 1.8
RES ?=
CAP ?=
GAIN ?= 0
CHARGE ?=
CONFIG := signoff/weicds.toml
VVP := build/rtl/weicds_seq.vvp
GDS := build/layout/weicds_core.gds

# make hands command-line variables to the programs it runs, and iverilog takes TEMP as its
# temporary folder, so TEMP=-20 would stop the build wherever TMPDIR is unset
unexport TEMP

.PHONY: build sim sim-record noise wake check signoff crossings crossing-runs layout layout-png drc lvs pex \
	model-check model-records model-runs psrr-record psrr-runs range-record seqflow plots plot-runs gnuplot-present clean

build: $(VVP)

$(VVP): rtl/weicds_seq.sv rtl/weicds_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s weicds_seq_cosim -o $@ rtl/weicds_seq_cosim.sv rtl/weicds_seq.sv

# one 1200-slot frame and its read, at any process, temperature and supply, with the drawn core
# once make layout has run; RES and CAP (nom, high, low) override the corner's passives, GAIN (0, 1,
# 2) sets the range and CHARGE the pixel's electrons (half of the range's full scale if empty)
sim: build
	tclsh scripts/sim.tcl $(CORNER) $(TEMP) $(VDD) $(VDDL) "$(RES)" "$(CAP)" "$(GAIN)" "$(CHARGE)"

# make sim's record at the typical corner, the specification's slow call and fast and hot
SIM_RECORDS := tt_27_3.3 ss_-20_3.0 ff_85_3.6

sim-record: build $(GDS)
	rm -f $(SIM_RECORDS:%=build/sim-record/%.txt)
	test ! -f build/layout/weicds_core.gds || signoff extract $(CORE_CONFIG) weicds_core
	$(MAKE) --no-print-directory -j3 $(SIM_RECORDS:%=build/sim-record/%.txt)
	{ echo "Written by \`make sim-record\` from the output of each \`make sim\` below. Do not edit."; \
	  echo; echo "# make sim"; \
	  for run in $(SIM_RECORDS); do \
	    echo; echo "## $$(head -1 build/sim-record/$$run.txt)"; echo; echo '```'; \
	    tail -n +2 build/sim-record/$$run.txt; echo '```'; \
	  done; } > runs/make-sim.md

build/sim-record/%.txt:
	@mkdir -p $(@D)
	@set -- $(subst _, ,$*); command="make sim CORNER=$$1 TEMP=$$2 VDD=$$3"; echo "$$command"; \
	{ echo "$$command"; $(MAKE) --no-print-directory -s sim CORNER=$$1 TEMP=$$2 VDD=$$3; } > $@.part \
		&& mv $@.part $@ || { cat $@.part; exit 1; }

# the dark product frame at ff, 85 C, 3.6 V at each range against the short frames' dark pixel,
# with the summing node's leakage paths at the same corner, into runs/ranges-product-frame.md
RANGE_CODES := 0 1 2

range-record: build $(GDS)
	rm -rf build/range-record
	test ! -f build/layout/weicds_core.gds || signoff extract $(CORE_CONFIG) weicds_core
	$(MAKE) --no-print-directory -j4 $(RANGE_CODES:%=build/range-record/gain%.txt) build/range-record/leakage.log
	tclsh scripts/range_record.tcl runs/ranges-product-frame.md build/range-record "$(RANGE_CODES)"

build/range-record/gain%.txt:
	@mkdir -p $(@D)
	@command="make sim CORNER=ff TEMP=85 VDD=3.6 VDDL=1.98 GAIN=$* CHARGE=0"; echo "$$command"; \
	{ echo "$$command"; $(MAKE) --no-print-directory -s sim CORNER=ff TEMP=85 VDD=3.6 VDDL=1.98 GAIN=$* CHARGE=0; } > $@.part \
		&& mv $@.part $@ || { cat $@.part; exit 1; }

build/range-record/leakage.log:
	@mkdir -p $(@D)
	signoff sim $(CONFIG) ctia_leakage --corner ff_hot --out build/range-record/leakage > $@ 2>&1 || { cat $@; exit 1; }

noise: build $(GDS)
	signoff sim $(CONFIG) noise --corner tt

wake: build $(GDS)
	signoff sim $(CONFIG) wake

check: build
	tclsh tests/all.tcl

signoff: build $(GDS)
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of process, supply, temperature and passives
CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS := ss_cold ff_hot_low_supply ss_cold_low_passives ff_hot_high_passives
CROSSING_BENCHES := ls startup ctia_dc stability diffamp_step settle powerdown
CROSSING_EXTRAS := ss_cold_low_passives/inl_light
# the long inl_light run goes first, so the short ones fill the other two slots beside it
CROSSING_LOGS := $(CROSSING_EXTRAS:%=build/crossings/%.log) \
	$(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))

crossings: build $(GDS)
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
# Every target that simulates the channel needs the GDS, because signoff/weicds.toml gives the
# core its layout, so they draw it first where it is missing or older than the script.
layout:
	rm -rf build/layout
	$(MAKE) --no-print-directory $(GDS)

$(GDS): layout/weicds_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/weicds_core.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log; rm -f weicds_core.gds; exit 1; }
	@test -s $(GDS) || { tail -20 build/layout/magic.log; echo "make layout: no GDS written"; exit 1; }

layout-png: layout
	klayout -zz -r layout/draw_png.py

drc: $(GDS)
	signoff run $(CORE_CONFIG) --only drc

lvs: $(GDS)
	signoff run $(CORE_CONFIG) --only lvs

# the extracted core, then what each control line couples to the two follower gates
COUPLING_NETS := pre pd_a_b load_bias
pex: $(GDS)
	signoff extract $(CORE_CONFIG) weicds_core
	tclsh scripts/couplings.tcl build/extracted/weicds_core.spice weicds_core gate_rst gate_sig $(COUPLING_NETS)

# the model's block runs and its match with the channel at 25%, 50% and 90% of full scale, at one corner
MODEL_CORNER ?= tt
model-check: build $(GDS)
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --out build/model/$(MODEL_CORNER)

# records too long for CI, from the model with each corner's parameters: the transfer curve and
# INL at 1% steps at each range (runs/model-transfer.md) and a photon transfer curve at tt
# (runs/model-ptc.md)
# x1 and x2 take the model bench's parameters, x4 those of model_x4, whose read path runs at x4's
# levels. The runs go one at a time, because each model bench keeps two ngspice runs going.
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_PARAMS = build/model/$(1)/spec/model/$(1)/model_params.txt
MODEL_X4_PARAMS = build/model/x4_$(1)/spec/model_x4/$(1)/model_params.txt
model-records: build $(GDS)
	rm -rf build/model build/model_records
	$(MAKE) --no-print-directory -j1 model-runs
	tclsh scripts/model_records.tcl transfer runs/model-transfer.md \
		$(foreach corner,$(MODEL_CORNERS),$(corner) 0 $(call MODEL_PARAMS,$(corner)) \
			$(corner) 1 $(call MODEL_PARAMS,$(corner)) $(corner) 2 $(call MODEL_X4_PARAMS,$(corner)))
	tclsh scripts/model_records.tcl ptc runs/model-ptc.md $(call MODEL_PARAMS,tt) \
		build/model/noise_tt/spec/noise/tt/command.log

model-runs: $(MODEL_CORNERS:%=build/model/%.log) $(MODEL_CORNERS:%=build/model/x4_%.log) build/model/noise_tt.log

build/model/noise_tt.log:
	@mkdir -p $(@D)
	signoff sim $(CONFIG) noise --corner tt --out build/model/noise_tt > $@ 2>&1 || { cat $@; exit 1; }

build/model/x4_%.log:
	@mkdir -p $(@D)
	signoff sim $(CONFIG) model_x4 --corner $* --out build/model/x4_$* > $@ 2>&1 || { cat $@; exit 1; }

build/model/%.log:
	@mkdir -p $(@D)
	signoff sim $(CONFIG) model --corner $* --out build/model/$* > $@ 2>&1 || { cat $@; exit 1; }

# supply rejection at every corner, its whole curve to 6 MHz for each supply, into runs/psrr.md
PSRR_CORNERS := tt ss_cold ff_hot
psrr-record: build $(GDS)
	rm -rf build/psrr
	$(MAKE) --no-print-directory -j3 psrr-runs
	tclsh scripts/psrr_record.tcl runs/psrr.md $(PSRR_CORNERS:%=build/psrr/%)

psrr-runs: $(PSRR_CORNERS:%=build/psrr/%.log)

# signoff sim exits non-zero where a row is missed, which the record must still show, so the
# log keeps the exit status and the record reads the bench's own figures, failing where any is missing
build/psrr/%.log:
	@mkdir -p $(@D)
	signoff sim $(CONFIG) psrr --corner $* --out build/psrr/$* > $@ 2>&1; echo "exit: $$?" >> $@

# the sequencer through the stock OpenROAD flow on sky130hd, with its slack and routed DRC
seqflow:
	tclsh scripts/seqflow.tcl

# datasheet plots: the runs go into build/plots, the PNGs into doc (gnuplot, Debian's gnuplot-nox)
# The supply-rejection plot takes make psrr-record's runs, whose logs keep a missed row's exit status.
PLOT_RUNS := inl.tt inl.ss_cold inl.ff_hot inl_x2.tt inl_x4.tt noise.tt settle.ss_cold wake.tt

plots: gnuplot-present build layout psrr-record
	rm -f $(PLOT_RUNS:%=build/plots/%.log)
	$(MAKE) --no-print-directory -j2 plot-runs
	tclsh scripts/plot_transfer.tcl doc/transfer.png build/plots/inl.tt build/plots/inl.ss_cold build/plots/inl.ff_hot
	tclsh scripts/plot_transfer.tcl doc/ranges.png build/plots/inl.tt build/plots/inl_x2.tt build/plots/inl_x4.tt
	tclsh scripts/plot_noise.tcl doc/noise.png build/plots/noise.tt
	tclsh scripts/plot_settling.tcl doc/settling.png build/plots/settle.ss_cold
	tclsh scripts/plot_wakeup.tcl doc/wakeup.png build/plots/wake.tt
	tclsh scripts/plot_psrr.tcl doc/psrr.png $(PSRR_CORNERS:%=build/psrr/%)

gnuplot-present:
	@command -v gnuplot > /dev/null || { echo "make plots: gnuplot is missing (apt-get install -y gnuplot-nox)"; exit 1; }

plot-runs: $(PLOT_RUNS:%=build/plots/%.log)

# each run is named bench.corner
build/plots/%.log:
	@mkdir -p $(@D)
	@bench=$(basename $*); corner=$(patsubst .%,%,$(suffix $*)); \
	command="signoff sim $(CONFIG) $$bench --corner $$corner --out build/plots/$*"; \
	echo "$$command"; rm -rf build/plots/$*; \
	$$command > $@ 2>&1 || { cat $@; rm -f $@; exit 1; }

clean:
	rm -rf build
