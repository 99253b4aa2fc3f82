CELLS := bias refp_amp refn_amp outbuf ladder_core fine_segment decoder5 level_shift
BENCHES := dnl inl symmetry settle wake supply function stab_refp stab_refn stab_buf startup
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all views netlists generated sequencer bench-tt test measure-tests signoff clean
.PHONY: crossings buffer

all: views bench-tt

views: generated netlists sequencer layout

# GENERATED SHEETS
# The ladder sheets, the ladder array netlist and the decoder sheet are typed out by scripts and committed.
generated:
	tclsh xschem/ladder_gen.tcl .
	tclsh xschem/decoder5.tcl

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
bench-tt: views
	@for bench in $(BENCHES); do signoff sim signoff/dac.toml $$bench --corner tt || exit 1; done

# CI
measure-tests:
	tclsh tests/run.tcl

signoff: views
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: views measure-tests signoff

# CROSSINGS
# Each block's shortest bench and the macro's function and wake benches at the four crossings of the
# specification's ranges, outside CI. The crossings run in parallel, one ngspice thread each; the function
# bench takes about 20 minutes a crossing, and wake two runs of about 12 minutes.
CROSSINGS := ss_cold_3v0_rclow ff_hot_3v0 ss_cold_3v6 ff_hot_3v6_rchigh
CROSSING_BENCHES := stab_refp stab_refn stab_buf startup level_shift function wake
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
# The buffer's transfer at the three corners and its offset under mismatch, outside CI.
buffer: views
	signoff sim benches/blocks/blocks.toml outbuf_transfer --corner tt,slow_cold,fast_hot --out build/blocks/transfer
	signoff sim benches/blocks/blocks.toml outbuf_offset -j 4 --corner slow_cold --out build/blocks/offset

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
# three corners, outside CI. The buffer's sigmas and correlations come from the samples of make buffer.
# The parameter files of slow_cold and fast_hot come from the model bench, about 15 minutes a corner.
.PHONY: model-params model-sigmas model-mc

MODEL_OUT := build/model
MODEL_SEEDS := 1000
MODEL_SAMPLES := 8
BUFFER_RUN ?= build/blocks/offset

model-params:
	signoff sim signoff/dac.toml model --corner tt --out $(MODEL_OUT)/tt
	cp $(MODEL_OUT)/tt/spec/model/tt/params.txt model/params_tt.txt

model-sigmas:
	tclsh scripts/model_sigmas.tcl $(MODEL_OUT)/sigmas $(MODEL_SAMPLES) $(BUFFER_RUN)

$(MODEL_OUT)/slow_cold/spec/model/slow_cold/params.txt:
	signoff sim signoff/dac.toml model --corner slow_cold --out $(MODEL_OUT)/slow_cold

$(MODEL_OUT)/fast_hot/spec/model/fast_hot/params.txt:
	signoff sim signoff/dac.toml model --corner fast_hot --out $(MODEL_OUT)/fast_hot

model-mc: $(MODEL_OUT)/slow_cold/spec/model/slow_cold/params.txt $(MODEL_OUT)/fast_hot/spec/model/fast_hot/params.txt
	tclsh scripts/model_mc.tcl model/params_tt.txt $(MODEL_OUT)/mc_tt.txt $(MODEL_SEEDS)
	tclsh scripts/model_mc.tcl $(MODEL_OUT)/slow_cold/spec/model/slow_cold/params.txt $(MODEL_OUT)/mc_slow_cold.txt $(MODEL_SEEDS)
	tclsh scripts/model_mc.tcl $(MODEL_OUT)/fast_hot/spec/model/fast_hot/params.txt $(MODEL_OUT)/mc_fast_hot.txt $(MODEL_SEEDS)

# The datasheet plots from a signoff run's folders. DATA can hold several folders, such as one a bench
# from signoff sim --out, and PLOTS names a few of them (dnl inl model_mc settle switch_r symmetry wake supply).
MODEL_DATA ?= build/model
PLOTS ?=

plots:
	@command -v gnuplot >/dev/null || \
	{ apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	tclsh scripts/plots.tcl -data "$(DATA)" -model $(MODEL_DATA) -out doc/plots -work build/plots $(PLOTS)
