#!/usr/bin/env tclsh
# Usage: tclsh tests/run.tcl; runs every tests/*.test and fails on any failed case not listed in tests/misses.
package require tcltest

set here [file dirname [file normalize [info script]]]
set listed {}
if {[file exists [file join $here misses]]} {
    set fd [open [file join $here misses]]
    foreach line [split [read $fd] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend listed [lindex $line 0]
    }
    close $fd
}

set passed 0
set failed 0
set skipped 0
set unlisted {}
foreach file [lsort [glob -directory $here *.test]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "run.tcl: [file tail $file] printed no totals"
        exit 1
    }
    incr passed $pass
    incr failed $fail
    incr skipped $skip
    foreach {-> name} [regexp -all -inline {==== (\S+) .*FAILED} $output] {
        if {$name ni $listed} {
            lappend unlisted $name
        } else {
            puts "listed miss: $name"
        }
    }
}

puts "$passed passed, $failed failed, $skipped skipped"
if {[llength $unlisted]} {
    puts "failed and not listed in tests/misses: [lsort -unique $unlisted]"
    exit 1
}
