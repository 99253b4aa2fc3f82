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
# Each block's shortest bench and the macro's function bench at the four crossings of the specification's
# ranges, outside CI. The crossings run in parallel, one ngspice thread each; the function bench takes
# about 20 minutes a crossing.
CROSSINGS := ss_cold_3v0_rclow ff_hot_3v0 ss_cold_3v6 ff_hot_3v6_rchigh
CROSSING_BENCHES := stab_refp stab_refn stab_buf startup level_shift function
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
