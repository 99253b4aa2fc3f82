package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts seq_sim.tcl]
source [file join $here .. scripts seq_flow.tcl]
set cases [file join $here cases seq]

proc text_of {name} {
    set fd [open [file join $::cases $name]]
    set text [read $fd]
    close $fd
    return $text
}

# SIMULATION FIGURES
test sim-1 {the count of failures is read} -body {
    seqsim::figure [text_of sim_three.log] failures
} -result 3

test sim-2 {a run ended by the watchdog has no figure} -body {
    seqsim::figure [text_of sim_early.log] failures
} -returnCodes error -match glob -result {*printed 0 lines of failures*}

test sim-3 {a figure printed twice fails} -body {
    seqsim::figure [text_of sim_twice.log] unknown_outputs
} -returnCodes error -match glob -result {*printed 2 lines of unknown_outputs*}

test sim-4 {a figure that is no count fails} -body {
    seqsim::figure [text_of sim_garbled.log] failures
} -returnCodes error -match glob -result {*'1e0' is not a count}

test sim-5 {a run that never reaches its end fails} -body {
    seqsim::figure [text_of sim_no_finish.log] failures
} -returnCodes error -match glob -result {*did not reach $finish}

test sim-6 {another figure's name is not taken} -body {
    seqsim::figure [text_of sim_three.log] unknown_outputs
} -returnCodes error -match glob -result {*printed 0 lines*}

# SLACK
test slack-1 {hold is the worst, setup printed first} -body {
    seqflow::slack [file join $cases timing_hold_worse.log]
} -result 0.1038

test slack-2 {setup is the worst and negative, hold printed first} -body {
    seqflow::slack [file join $cases timing_setup_worse.log]
} -result -0.2750

test slack-3 {a missing hold line fails} -body {
    seqflow::slack [file join $cases timing_no_hold.log]
} -returnCodes error -match glob -result {*0 lines of worst min slack*}

test slack-4 {an unconstrained design fails} -body {
    seqflow::slack [file join $cases timing_unconstrained.log]
} -returnCodes error -match glob -result {*worst max slack 'INF'}

test slack-5 {a missing log fails} -body {
    seqflow::slack [file join $cases no_such_timing.log]
} -returnCodes error -match glob -result {seq_flow: no timing log*}

# ROUTE VIOLATIONS
test route-1 {a clean route after three passes} -body {
    seqflow::violations [file join $cases route_drc_clean.rpt] [file join $cases route_clean.log]
} -result 0

test route-2 {two violations listed and counted} -body {
    seqflow::violations [file join $cases route_drc_two.rpt] [file join $cases route_two.log]
} -result 2

test route-3 {a report that disagrees with the log fails} -body {
    seqflow::violations [file join $cases route_drc_clean.rpt] [file join $cases route_two.log]
} -returnCodes error -match glob -result {*counts 2 violations and * lists 0}

test route-4 {a log without a count fails} -body {
    seqflow::violations [file join $cases route_drc_clean.rpt] [file join $cases route_no_count.log]
} -returnCodes error -match glob -result {*has no count of violations}

test route-5 {a missing report fails} -body {
    seqflow::violations [file join $cases no_such.rpt] [file join $cases route_clean.log]
} -returnCodes error -match glob -result {seq_flow: no route violation report*}

cleanupTests
