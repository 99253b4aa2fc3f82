#!/usr/bin/env tclsh
# Usage: tclsh scripts/seq_sim.tcl bench|reset ?OUT?; OUT defaults to $SIGNOFF_DIR.
# Compiles the sequencer and its testbench with Icarus, runs it from the project's root and prints its figure.
package provide seqsim 1.0

namespace eval seqsim {
    variable tests {
        bench {top seq_bench figure failures
               sources {benches/seq/seq_bench.sv model/dac10_model.sv rtl/dac_sequencer.sv}
               data {model/params_tt.txt}}
        reset {top seq_reset figure unknown_outputs
               sources {benches/seq/seq_reset.sv rtl/dac_sequencer.sv}
               data {}}
    }
}

# FIGURE
# The testbench prints its figure once, as its last act before $finish, so a run that stops early has none.
proc seqsim::figure {text name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $values] != 2} {
        error "seq_sim: the run printed [expr {[llength $values] / 2}] lines of $name, not one"
    }
    set value [lindex $values 1]
    if {![string is digit -strict $value]} {
        error "seq_sim: $name '$value' is not a count"
    }
    if {![regexp -line {\$finish called} $text]} {
        error "seq_sim: the run did not reach \$finish"
    }
    return [scan $value %d]
}

proc seqsim::main {name out} {
    variable tests
    if {![dict exists $tests $name]} {
        error "usage: seq_sim.tcl bench|reset ?OUT?"
    }
    set test [dict get $tests $name]
    set root [file normalize [file join [file dirname [info script]] ..]]
    cd $root

    # SOURCES
    # The kit's clock gate comes from its functional cell models.
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set sources [dict get $test sources]
    lappend sources [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]
    foreach path [concat $sources [dict get $test data]] {
        if {![file exists $path]} {
            error "seq_sim: no $path"
        }
    }

    # COMPILE AND RUN
    file mkdir $out
    set top [dict get $test top]
    set image [file join $out $top.vvp]
    set log [file join $out $top.log]
    file delete $image
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s $top -o $image {*}$sources >& $log}]} {
        error "seq_sim: $top does not compile:\n[string trim [seqsim::read_text $log]]"
    }
    if {[catch {exec vvp -n $image >& $log}]} {
        error "seq_sim: $top failed:\n[join [lrange [split [string trim [seqsim::read_text $log]] \n] end-20 end] \n]"
    }
    set text [seqsim::read_text $log]
    set figure [dict get $test figure]
    set value [seqsim::figure $text $figure]
    foreach line [split $text \n] {
        if {[string match "$top: *" $line]} {
            puts $line
        }
    }
    puts "$figure = $value"
}

proc seqsim::read_text {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $argv name out
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: seq_sim.tcl bench|reset ?OUT?"
        exit 1
    }
    if {$out eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            puts stderr "seq_sim: give a folder for the run, or run it under signoff"
            exit 1
        }
        set out $::env(SIGNOFF_DIR)
    }
    if {[catch {seqsim::main $name [file normalize $out]} message]} {
        puts stderr $message
        exit 1
    }
}
