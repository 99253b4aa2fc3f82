#!/usr/bin/env tclsh
# Usage: tclsh scripts/linearity.tcl dnl|inl, as a signoff command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR).
#
# At DC no current flows through the selected tap switches, so the output at code k is the buffer's DC
# transfer taken at the voltage of fine tap k. The macro is solved once, which gives every tap at once, and
# the buffer alone is then solved at each tap voltage. A DC sweep of the codes would flip the shifters and
# decoders at every point, and each point would then cost a cold start of the whole macro.
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set mode [lindex $argv 0]
if {$mode ni {dnl inl}} {
    puts stderr "usage: linearity.tcl dnl|inl"
    exit 1
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "linearity: $name is not set"
        exit 1
    }
}
set folder $::env(SIGNOFF_DIR)
set lsb_nominal [expr {1.6 / 1024}]
set check_code 557

if {$mode eq "dnl"} {
    set codes [measure::codes 1024]
} else {
    set codes {}
    for {set segment 0} {$segment < 32} {incr segment} {
        lappend codes [expr {32 * $segment}]
    }
    lappend codes 1023
}

# SIMULATOR SET-UP
measure::spice_setup $folder

proc run_deck {name text} {
    return [measure::run_deck linearity $::folder $name $text]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# MACRO OPERATING POINT
set macro_log [run_deck macro [measure::macro_taps_deck \
    "linearity: macro operating point at code $check_code, with every fine tap" $check_code]]
set taps [measure::macro_taps [file join $folder taps.raw]]
lassign [measure::indexed $macro_log macro 2] macro_out vrefp

# BUFFER TRANSFER
# The buffer with its own bias block and enable shifter, in unity gain, at each tap voltage that the
# codes need and at the check code's tap.
set levels [lmap code [concat $codes $check_code] {lindex $taps $code}]

# The buffer's own offset at the bottom, middle and top of its range, as the block bench takes it
set probes {}
if {$mode eq "inl"} {
    set probes {low 0.7 mid 1.5 high 2.3}
    lappend levels {*}[dict values $probes]
}
set outputs [measure::indexed [run_deck buffer [measure::buffer_deck \
    "linearity: output buffer's DC transfer at [llength $levels] tap voltages" $levels]] out [llength $levels]]

# CHECK OF THE COMPOSITION
# At the nominal point the buffer alone must give the macro's own output at the check code. Under mismatch
# the two buffers are separate draws, so their difference is printed but not held to the bound.
set count [llength $codes]
set composed [lindex $outputs $count]
set error_lsb [expr {($composed - $macro_out) / $lsb_nominal}]
figure compose_error_lsb $error_lsb
set nominal [expr {![info exists ::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) eq ""}]
if {$nominal && abs($error_lsb) > 0.05} {
    error "linearity: the buffer alone gives [format %.4f $composed] V at code $check_code against the macro's [format %.4f $macro_out] V"
}

# FIGURES
set probe_outputs [lrange $outputs [expr {$count + 1}] end]
set outputs [lrange $outputs 0 [expr {$count - 1}]]
set fd [open [file join $folder transfer.txt] w]
puts $fd "code tap_v vout_v"
foreach code $codes output $outputs {
    puts $fd [format "%d %.9f %.9f" $code [lindex $taps $code] $output]
}
close $fd
if {$mode eq "dnl"} {
    lassign [measure::extremes [measure::dnl $outputs]] high low
    figure dnl_lsb $high
    figure dnl_lsb $low
    figure lsb_mv [expr {1000 * ([lindex $outputs end] - [lindex $outputs 0]) / 1023}]
} else {
    lassign [measure::extremes [measure::inl $codes $outputs]] high low
    figure inl_lsb $high
    figure inl_lsb $low

    # The ladder's own part, from the taps alone, and the quarter-scale boundary as one tap's error
    set boundaries {}
    foreach code $codes {
        lappend boundaries [lindex $taps $code]
    }
    set ladder [measure::inl $codes $boundaries]
    lassign [measure::extremes $ladder] high low
    figure ladder_inl_lsb $high
    figure ladder_inl_lsb $low
    figure tap256_error_lsb [lindex $ladder 8]

    foreach {name level} $probes output $probe_outputs {
        figure buffer_offset_${name}_mv [expr {1000 * ($output - $level)}]
    }
}
figure vrefp_v $vrefp
figure vrefn_v [lindex $taps 0]
