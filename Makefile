CELLS := bias refp_amp refn_amp outbuf range_divider ladder_core fine_segment decoder5 level_shift
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all views netlists generated sequencer bench-tt test measure-tests signoff clean
.PHONY: crossings buffer buffer-offset buffer-offset-range range

all: views bench-tt

views: generated netlists sequencer layout

# GENERATED SHEETS
# The ladder sheets, the ladder array netlist, the decoder sheet and the resistor mismatch deck are typed
# out by scripts and committed.
generated:
	tclsh xschem/ladder_gen.tcl .
	tclsh xschem/decoder5.tcl
	tclsh model/ladder_mismatch_gen.tcl .

netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s $@

# SEQUENCER
sequencer: build/seq/dac_sequencer.spice

build/seq/dac_sequencer.spice: rtl/dac_sequencer.sv scripts/synth_sequencer.tcl scripts/netlist_spice.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -c scripts/synth_sequencer.tcl
	tclsh scripts/netlist_spice.tcl build/seq/dac_sequencer.json dac_sequencer $@

# BENCHES AT THE TYPICAL CORNER
# The macro's benches at tt in four groups side by side, eight decks at most. A group is one or more
# signoff calls, one after another (joined by +), each with its benches and its number of decks; signoff
# starts a call's runs in the order of the rows, so the long transients get calls of their own and start
# at once. The range change (about 20 minutes for its longer run), the function bench (about 18) and
# the four wake cases set the time; the other calls are packed behind them. The model bench and the
# supply ramp, whose rows sit at other corners, run in CI only.
BENCH_GROUPS := range_change:2+seq_bench,seq_reset,seq_flow,stab_refp,stab_refn,stab_buf,startup:2 \
	function:1+settle:1 supply:1+dnl:1 wake:4+inl,symmetry:4+small_steps:4
BENCH_OUT := build/bench-tt

bench-tt: views
	@rm -rf $(BENCH_OUT) && mkdir -p $(BENCH_OUT)
	@pids=; for group in $(BENCH_GROUPS); do \
	( failed=0; for call in $$(echo $$group | tr + ' '); do benches=$${call%:*}; name=$${benches%%,*}; \
	signoff sim signoff/dac.toml $$(echo $$benches | tr , ' ') --corner tt -j $${call#*:} \
	--out $(BENCH_OUT)/$$name > $(BENCH_OUT)/$$name.log 2>&1 || failed=1; done; exit $$failed ) & \
	pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for group in $(BENCH_GROUPS); do for call in $$(echo $$group | tr + ' '); do benches=$${call%:*}; \
	log=$(BENCH_OUT)/$${benches%%,*}.log; if [ -f $$log ]; then cat $$log; else echo "$$benches: not run"; fi; \
	done; done; exit $$status

# CI
measure-tests:
	tclsh tests/run.tcl

# The small configurations run on one core beside the macro's, and their reports follow its own.
SIDE_CONFIGS := $(filter-out signoff/dac.toml,$(CONFIGS))

signoff: views
	@mkdir -p build/logs; pids=; for config in $(SIDE_CONFIGS); do \
	signoff run $$config -j 1 > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	status=0; signoff run signoff/dac.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

test: views measure-tests signoff

# CROSSINGS
# Each block's shortest bench and the macro's small-step, function and wake benches at the four crossings
# of the specification's ranges, outside CI. The crossings run in parallel, one ngspice thread each; the
# function bench takes about 20 minutes a crossing, and wake two runs of about 12 minutes.
CROSSINGS := ss_cold_3v0_rclow ff_hot_3v0 ss_cold_3v6 ff_hot_3v6_rchigh
CROSSING_BENCHES := stab_refp stab_refn stab_buf startup level_shift small_steps function wake
CROSSINGS_OUT := build/crossings

crossings: views
	@rm -rf $(CROSSINGS_OUT)
	@$(MAKE) --no-print-directory -j4 $(CROSSINGS:%=$(CROSSINGS_OUT)/%.done); status=$$?; \
	grep -h '^row' $(CROSSINGS_OUT)/*/*.log; exit $$status

$(CROSSINGS_OUT)/%.done:
	@mkdir -p $(CROSSINGS_OUT)/$*
	@status=0; for bench in $(CROSSING_BENCHES); do \
	signoff sim benches/crossings/crossings.toml $$bench --corner $* --out $(CROSSINGS_OUT)/$*/$$bench \
	> $(CROSSINGS_OUT)/$*/$$bench.log 2>&1 || status=1; tail -n 3 $(CROSSINGS_OUT)/$*/$$bench.log; done; \
	test $$status = 0 && touch $@

# SETTLING AGAINST STEP SIZE
# The small-step bench stepped by 1, 4, 32, 128, 512 and 1023 LSB up and back, each held 600 ns, at the
# three corners, outside CI. Each size starts where its step crosses mid-scale, or from 0 for full scale.
# Two sizes run side by side, three corners each: six decks.
STEP_SIZES := 1_511 4_510 32_496 128_448 512_256 1023_0
STEP_SIZES_OUT := build/step-sizes

.PHONY: step-sizes

step-sizes: views
	@rm -rf $(STEP_SIZES_OUT) && mkdir -p $(STEP_SIZES_OUT)
	@$(MAKE) --no-print-directory -k -j2 $(STEP_SIZES:%=$(STEP_SIZES_OUT)/%.done); status=$$?; \
	for case in $(STEP_SIZES); do grep -h "^small_steps" $(STEP_SIZES_OUT)/size_$${case%_*}.log; done; exit $$status

# The rows judge one-LSB steps, so signoff sim reports the larger sizes as missed; a size is done when
# each of its three runs printed its figures.
$(STEP_SIZES_OUT)/%.done:
	@size=$$(echo $* | cut -d_ -f1); base=$$(echo $* | cut -d_ -f2); log=$(STEP_SIZES_OUT)/size_$$size.log; \
	signoff sim signoff/dac.toml small_steps --corner tt,slow_cold,fast_hot -j 3 \
	--at size=$$size --at base=$$base --at hold=0.6u --out $(STEP_SIZES_OUT)/size_$$size > $$log 2>&1; \
	test $$(grep -c '^small_steps .*: step_lsb=.*t_down_1lsb_ns=' $$log) = 3 && touch '$@'

# LAYOUT
# The plot needs an X display, so it runs under Xvfb. The picture is committed, the GDS never.
MAGIC := magic -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout:
	@mkdir -p build/layout
	@rm -f build/layout/ladder_core.gds
	$(MAGIC) -dnull layout/ladder_core.tcl < /dev/null > build/layout/ladder_core.log 2>&1
	@test -s build/layout/ladder_core.gds || { tail -n 20 build/layout/ladder_core.log; exit 1; }

layout-png: layout
	@command -v xvfb-run >/dev/null && convert -version 2>/dev/null | grep -q ImageMagick || \
	{ apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q xvfb xauth imagemagick; }
	@rm -f build/layout/ladder_core.pnm
	xvfb-run -a $(MAGIC) -d XR layout/ladder_plot.tcl < /dev/null > build/layout/ladder_plot.log 2>&1
	@test -s build/layout/ladder_core.pnm || { tail -n 20 build/layout/ladder_plot.log; exit 1; }
	convert build/layout/ladder_core.pnm doc/ladder_core_layout.png

clean:
	rm -rf build spec

# BUFFER BLOCK BENCHES
# The buffer's transfer and its offset under mismatch at the three corners, outside CI. Samples 1 to 16 of
# the offset bench draw the same buffer devices as the inl row's samples of the same seed, so the model's
# buffer draw takes samples BUFFER_FIRST on and the inl row stays an independent check of it.
BUFFER_JOBS ?= 4
BUFFER_RUN ?= build/runs/outbuf_offset
BUFFER_RANGE_RUN ?= build/runs/outbuf_offset_range
BUFFER_SAMPLES := 60
BUFFER_FIRST := 17

buffer: views
	signoff sim benches/blocks/blocks.toml outbuf_transfer --corner tt,slow_cold,fast_hot --out build/blocks/transfer
	$(MAKE) --no-print-directory buffer-offset

buffer-offset:
	signoff sim benches/blocks/blocks.toml outbuf_offset -j $(BUFFER_JOBS) --corner tt,slow_cold,fast_hot \
	--samples $(BUFFER_SAMPLES) --out $(BUFFER_RUN)

buffer-offset-range:
	signoff sim benches/blocks/blocks.toml outbuf_offset_range -j $(BUFFER_JOBS) --corner tt,slow_cold,fast_hot \
	--samples $(BUFFER_SAMPLES) --out $(BUFFER_RANGE_RUN)

# RANGE 1 BLOCK BENCHES
# outbuf on its NMOS pair alone and the range divider with refp_amp, outside CI. The buffer runs at the
# three corners and the crossing where its NMOS pair has least headroom.
RANGE_OUT := build/blocks/range

range: views
	signoff sim benches/blocks/blocks.toml outbuf_range --corner tt,slow_cold,fast_hot,ss_cold_3v0_rclow -j 3 \
	--out $(RANGE_OUT)/outbuf_range
	signoff sim benches/blocks/blocks.toml range_divider --corner tt,slow_cold,fast_hot -j 3 \
	--out $(RANGE_OUT)/range_divider

# SHEETS AND PLOTS
# The block sheets are checked against their netlists at SHEETS_REV, device for device with properties, by
# Netgen and by the sorted device lines. The top .subckt line that xschem comments out is restored for Netgen.
SHEETS := bias refp_amp refn_amp outbuf level_shift
SHEETS_REV ?= 9b6a9b28f248d540962c01a409e08591cb033197
SHEETS_OUT := build/sheets
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
UNCOMMENT_TOP := sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/'
DEVICE_LINES := awk '/^\+/ {sub(/^\+ */, " "); line = line $$0; next} line != "" {print line} {line = $$0} END {print line}'
SHEET_SIZE_bias := 2600 1250
SHEET_SIZE_refp_amp := 2200 1200
SHEET_SIZE_refn_amp := 2800 1150
SHEET_SIZE_outbuf := 5000 2400
SHEET_SIZE_level_shift := 2200 1100
DATA ?= build/signoff/dac

.PHONY: sheets-lvs sheets-png plots

sheets-lvs: $(SHEETS:%=build/xschem/%.spice)
	@command -v netgen >/dev/null || { echo "sheets-lvs: netgen is missing"; exit 1; }
	@rm -rf $(SHEETS_OUT)/lvs && mkdir -p $(SHEETS_OUT)/lvs/rev $(HOME)/.xschem
	@status=0; for cell in $(SHEETS); do \
	out=$(SHEETS_OUT)/lvs/$$cell; \
	git show $(SHEETS_REV):xschem/$$cell.sch > $(SHEETS_OUT)/lvs/rev/$$cell.sch || exit 1; \
	$(XSCHEM) -o $(SHEETS_OUT)/lvs/rev -N $$cell.spice $(SHEETS_OUT)/lvs/rev/$$cell.sch > $$out.xschem.log 2>&1; \
	test -s $(SHEETS_OUT)/lvs/rev/$$cell.spice || { echo "$$cell: no netlist at $(SHEETS_REV)"; exit 1; }; \
	$(UNCOMMENT_TOP) $(SHEETS_OUT)/lvs/rev/$$cell.spice > $$out.rev.spice; \
	$(UNCOMMENT_TOP) build/xschem/$$cell.spice > $$out.new.spice; \
	netgen -batch lvs "$$out.rev.spice $$cell" "$$out.new.spice $$cell" $(NETGEN_SETUP) $$out.out > $$out.log 2>&1; \
	$(DEVICE_LINES) $(SHEETS_OUT)/lvs/rev/$$cell.spice | grep '^X' | sort > $$out.rev.devices; \
	$(DEVICE_LINES) build/xschem/$$cell.spice | grep '^X' | sort > $$out.new.devices; \
	if ! grep -q '^Final result: Circuits match uniquely\.$$' $$out.out 2>/dev/null || grep -qi 'property errors' $$out.out; then \
	echo "$$cell: netgen finds a mismatch, see $$out.out"; status=1; \
	elif ! diff $$out.rev.devices $$out.new.devices > $$out.diff; then \
	echo "$$cell: the device lines differ, see $$out.diff"; status=1; \
	else echo "$$cell: matches $(SHEETS_REV), $$(wc -l < $$out.new.devices) devices"; fi; \
	done; exit $$status

# The sheets are printed under Xvfb and cut to 16 colours, which keeps each picture small.
sheets-png:
	@command -v xvfb-run >/dev/null && convert -version 2>/dev/null | grep -q ImageMagick || \
	{ apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q xvfb xauth imagemagick; }
	@mkdir -p $(SHEETS_OUT)/png doc/sheets $(HOME)/.xschem
	@$(foreach cell,$(SHEETS),\
	rm -f $(SHEETS_OUT)/png/$(cell).png && \
	xvfb-run -a -s "-screen 0 5200x2600x24" xschem -q --rcfile $(XSCHEMRC) \
	--tcl 'set dark_colorscheme 0; set sheet_png $(CURDIR)/$(SHEETS_OUT)/png/$(cell).png; set sheet_width $(word 1,$(SHEET_SIZE_$(cell))); set sheet_height $(word 2,$(SHEET_SIZE_$(cell)))' \
	--script scripts/sheet_png.tcl xschem/$(cell).sch > $(SHEETS_OUT)/png/$(cell).log 2>&1; \
	test -s $(SHEETS_OUT)/png/$(cell).png || { cat $(SHEETS_OUT)/png/$(cell).log; exit 1; } && \
	convert $(SHEETS_OUT)/png/$(cell).png -background white -alpha remove -alpha off -trim +repage -bordercolor white -border 20 -colors 16 PNG8:doc/sheets/$(cell).png && \
	echo "doc/sheets/$(cell).png: $$(stat -c %s doc/sheets/$(cell).png) bytes" &&) true

# MODEL
# The real-number model's parameters at tt, the mismatch sigmas and the Monte Carlo of the model at the
# three corners, outside CI. Each corner's sigmas come from its own samples: the buffer's from make buffer,
# the reference amplifiers' from the symmetry runs of make mismatch-runs, the ladder's from its own bench.
# The parameter files of slow_cold and fast_hot come from the model bench, about 15 minutes a corner.
.PHONY: model-params model-sigmas model-sigmas-range model-mc

MODEL_OUT := build/model
MODEL_SEEDS := 1000
MODEL_SAMPLES := 8
MODEL_SIGMAS_tt := model/sigmas.txt
MODEL_SIGMAS_slow_cold := model/sigmas_slow_cold.txt
MODEL_SIGMAS_fast_hot := model/sigmas_fast_hot.txt
MODEL_RANGE_SIGMAS_tt := model/sigmas_range.txt
MODEL_RANGE_SIGMAS_slow_cold := model/sigmas_range_slow_cold.txt
MODEL_RANGE_SIGMAS_fast_hot := model/sigmas_range_fast_hot.txt
MODEL_PARAMS_tt := model/params_tt.txt
MODEL_PARAMS_slow_cold := $(MODEL_OUT)/slow_cold/spec/model/slow_cold/params.txt
MODEL_PARAMS_fast_hot := $(MODEL_OUT)/fast_hot/spec/model/fast_hot/params.txt

model-params:
	signoff sim signoff/dac.toml model --corner tt --out $(MODEL_OUT)/tt
	cp $(MODEL_OUT)/tt/spec/model/tt/params.txt model/params_tt.txt

model-sigmas:
	tclsh scripts/model_sigmas.tcl $(MODEL_OUT)/sigmas $(MODEL_SAMPLES) $(BUFFER_RUN) $(BUFFER_FIRST) $(MISMATCH_RUNS)

# The second range's buffer modes, from make buffer-offset-range. Without their files model-mc holds the
# NMOS pair's offset flat over the second range, which leaves its INL to the ladder.
model-sigmas-range:
	tclsh scripts/model_range_sigmas.tcl $(BUFFER_RANGE_RUN) $(BUFFER_FIRST)

$(MODEL_OUT)/slow_cold/spec/model/slow_cold/params.txt:
	signoff sim signoff/dac.toml model --corner slow_cold --out $(MODEL_OUT)/slow_cold

$(MODEL_OUT)/fast_hot/spec/model/fast_hot/params.txt:
	signoff sim signoff/dac.toml model --corner fast_hot --out $(MODEL_OUT)/fast_hot

model-mc: $(MODEL_PARAMS_slow_cold) $(MODEL_PARAMS_fast_hot)
	tclsh scripts/model_mc.tcl $(MODEL_PARAMS_tt) $(MODEL_SIGMAS_tt) $(MODEL_OUT)/mc_tt.txt $(MODEL_SEEDS) \
	$(wildcard $(MODEL_RANGE_SIGMAS_tt))
	tclsh scripts/model_mc.tcl $(MODEL_PARAMS_slow_cold) $(MODEL_SIGMAS_slow_cold) $(MODEL_OUT)/mc_slow_cold.txt $(MODEL_SEEDS) \
	$(wildcard $(MODEL_RANGE_SIGMAS_slow_cold))
	tclsh scripts/model_mc.tcl $(MODEL_PARAMS_fast_hot) $(MODEL_SIGMAS_fast_hot) $(MODEL_OUT)/mc_fast_hot.txt $(MODEL_SEEDS) \
	$(wildcard $(MODEL_RANGE_SIGMAS_fast_hot))

# The datasheet plots from a signoff run's folders. DATA can hold several folders, such as one a bench
# from signoff sim --out, and PLOTS names a few of them (dnl inl model_mc settle switch_r symmetry wake supply
# buffer_shape, the last from the folder of make buffer-offset; step_sizes from make step-sizes; carry_step
# from BEFORE, a small_steps run at slow_cold and fast_hot of the design before the serpentine column order).
MODEL_DATA ?= build/model
STEPS_DATA ?= $(STEP_SIZES_OUT)
BEFORE ?=
PLOTS ?=

plots:
	@command -v gnuplot >/dev/null || \
	{ apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	tclsh scripts/plots.tcl -data "$(DATA)" -model $(MODEL_DATA) -steps $(STEPS_DATA) -before "$(BEFORE)" \
	-out doc/plots -work build/plots $(PLOTS)

# MISMATCH SPREAD
# The macro's own mismatch samples at the three corners, outside CI, after make views: the inl row's 16
# samples and 60 of the symmetry bench, two macro decks at once. The symmetry row's own 20 are the first
# 20 of those 60, and they understate refn_amp's spread, so the model takes all 60. make model-sigmas takes the reference
# amplifiers' sigmas from the symmetry runs, and make mismatch-spread sets the samples beside the model.
.PHONY: mismatch mismatch-runs mismatch-spread

MISMATCH_RUNS ?= build/runs
MACRO_JOBS ?= 2
SYMMETRY_SAMPLES := 60
MODEL_CORNERS := tt slow_cold fast_hot

mismatch-runs:
	@for corner in $(MODEL_CORNERS); do \
	signoff sim signoff/dac.toml inl --corner $$corner -j $(MACRO_JOBS) --out $(MISMATCH_RUNS)/inl_$$corner || exit 1; done
	@for corner in $(MODEL_CORNERS); do \
	signoff sim signoff/dac.toml symmetry --corner $$corner --samples $(SYMMETRY_SAMPLES) -j $(MACRO_JOBS) \
	--out $(MISMATCH_RUNS)/symmetry_$$corner || exit 1; done

# Every figure of the comparison in one command, on a changed circuit. The offset bench exits non-zero while
# its sigma rows stay missed, so its exit is not held here, and make model-sigmas fails on any sample that
# it cannot read.
mismatch:
	$(MAKE) --no-print-directory mismatch-runs
	-$(MAKE) --no-print-directory buffer-offset buffer-offset-range
	$(MAKE) --no-print-directory model-params
	$(MAKE) --no-print-directory -B -j 2 $(MODEL_PARAMS_slow_cold) $(MODEL_PARAMS_fast_hot)
	$(MAKE) --no-print-directory model-sigmas model-sigmas-range model-mc mismatch-spread

mismatch-spread:
	tclsh scripts/mismatch_spread.tcl $(MISMATCH_RUNS) $(BUFFER_RUN) $(BUFFER_FIRST) $(MODEL_OUT) > $(MISMATCH_RUNS)/mismatch_spread.md
	@cat $(MISMATCH_RUNS)/mismatch_spread.md
