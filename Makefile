CELLS := bias refp_amp refn_amp outbuf ladder_core fine_segment decoder5 level_shift
BENCHES := dnl inl symmetry settle wake supply function stab_refp stab_refn stab_buf startup
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all views netlists generated sequencer bench-tt test measure-tests signoff clean

all: views bench-tt

views: generated netlists sequencer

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

clean:
	rm -rf build spec
