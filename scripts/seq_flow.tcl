#!/usr/bin/env tclsh
# Usage: tclsh scripts/seq_flow.tcl ?OUT?; OUT defaults to $SIGNOFF_DIR.
# Places and routes the sequencer with the stock OpenROAD flow, then times the routed layout at each corner.
package provide seqflow 1.0

namespace eval seqflow {
    variable corners {
        slow_hot  sky130_fd_sc_hd__ss_100C_1v60.lib
        slow_cold sky130_fd_sc_hd__ss_n40C_1v60.lib
        fast_cold sky130_fd_sc_hd__ff_n40C_1v95.lib
        fast_hot  sky130_fd_sc_hd__ff_100C_1v95.lib
    }
    variable derate 0.05
}

proc seqflow::read_file {path what} {
    if {![file exists $path]} {
        error "seq_flow: no $what $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# SLACK
# The timing log holds one line for setup and one for hold, as report_worst_slack prints them.
proc seqflow::slack {path} {
    set text [seqflow::read_file $path "timing log"]
    set worst {}
    foreach check {max min} {
        set values [regexp -all -inline -line "^worst slack $check (\\S+)\\s*\$" $text]
        if {[llength $values] != 2} {
            error "seq_flow: $path has [expr {[llength $values] / 2}] lines of worst $check slack, not one"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value] || [string match -nocase *inf* $value]
                || [string match -nocase *nan* $value]} {
            error "seq_flow: $path gives worst $check slack '$value'"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# ROUTE VIOLATIONS
# The router's report lists each violation under its type, and its log ends on the count of the last
# pass. Both must be there and agree.
proc seqflow::violations {report_path log_path} {
    set report [seqflow::read_file $report_path "route violation report"]
    set log [seqflow::read_file $log_path "route log"]
    set listed [regexp -all -line {^\s*violation type:} $report]
    set counts [regexp -all -inline -line {Number of violations = (\d+)} $log]
    if {[llength $counts] == 0} {
        error "seq_flow: $log_path has no count of violations"
    }
    set last [lindex $counts end]
    if {$last != $listed} {
        error "seq_flow: $log_path counts $last violations and $report_path lists $listed"
    }
    return $listed
}

# TIMING SCRIPT
# One session a corner, each with the layout's own parasitics, clocks propagated and a 5% derate early
# and late on cells and wires.
proc seqflow::timing_script {results library corner} {
    variable derate
    set early [expr {1.0 - $derate}]
    set late [expr {1.0 + $derate}]
    return [join [list \
        "read_db $results/6_final.odb" \
        "read_liberty $library" \
        "read_spef $results/6_final.spef" \
        "set ::clock_tree_built 1" \
        "read_sdc $::env(SEQUENCER_SDC)" \
        "set_propagated_clock \[all_clocks\]" \
        "set_timing_derate -early $early" \
        "set_timing_derate -late $late" \
        "check_setup -verbose" \
        "report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4" \
        "report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4" \
        "report_worst_slack -max -digits 4" \
        "report_worst_slack -min -digits 4" \
        "puts \"timed $corner\""] \n]
}

proc seqflow::main {out} {
    variable corners
    set root [file normalize [file join [file dirname [info script]] ..]]
    set config [file join $root flow sequencer config.mk]
    set ::env(SEQUENCER_SDC) [file join $root flow sequencer constraint.sdc]
    set work [file join $out flow]
    set start [clock milliseconds]

    # FLOW
    file mkdir $work
    set ::env(TMPDIR) /tmp
    set log [file join $out flow.log]
    if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work finish >& $log}]} {
        puts stderr "seq_flow: the flow failed; the end of $log:"
        puts stderr [join [lrange [split [seqflow::read_file $log "flow log"] \n] end-30 end] \n]
        exit 1
    }
    set results [file join $work results sky130hd sequencer base]
    set reports [file join $work reports sky130hd sequencer base]
    set logs [file join $work logs sky130hd sequencer base]
    foreach name {6_final.odb 6_final.spef} {
        if {![file exists [file join $results $name]]} {
            puts stderr "seq_flow: the flow wrote no $name"
            exit 1
        }
    }

    # TIMING
    set lib_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set figures {}
    foreach {corner library} $corners {
        set script [file join $out timing_$corner.tcl]
        set timing_log [file join $out timing_$corner.log]
        set fd [open $script w]
        puts $fd [seqflow::timing_script $results [file join $lib_dir $library] $corner]
        close $fd
        if {[catch {exec openroad -no_init -no_splash -exit $script >& $timing_log}]
                || ![regexp -line "^timed $corner\$" [seqflow::read_file $timing_log "timing log"]]} {
            puts stderr "seq_flow: timing at $corner failed, see $timing_log"
            exit 1
        }
        set slack [seqflow::slack $timing_log]
        puts "seq_flow: worst slack at $corner $slack ns"
        lappend figures "slack_ns = $slack"
    }

    # ROUTE
    lappend figures "violations = [seqflow::violations [file join $reports 5_route_drc.rpt]\
        [file join $logs 5_2_route.log]]"

    foreach line $figures {
        puts $line
    }
    puts "seq_flow: [format %.1f [expr {([clock milliseconds] - $start) / 60000.0}]] minutes"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: seq_flow.tcl ?OUT?"
        exit 1
    }
    if {[llength $argv] == 1} {
        set out [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set out $::env(SIGNOFF_DIR)
    } else {
        puts stderr "seq_flow: give a folder for the flow's output, or run it under signoff"
        exit 1
    }
    if {[catch {seqflow::main [file normalize $out]} message]} {
        puts stderr $message
        exit 1
    }
}
