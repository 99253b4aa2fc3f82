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

# RANGES
# Range 1 is a second operating point of the same run: the macro solved once more with the range select
# high, and the buffer alone, in its range-1 mode, at the range-1 taps. Its figures carry the prefix range_.
proc linearity {range codes} {
    global mode lsb_nominal check_code folder
    set lsb [expr {$range ? $lsb_nominal / 4 : $lsb_nominal}]
    set prefix [expr {$range ? "range_" : ""}]
    set suffix [expr {$range ? "_range" : ""}]

    # MACRO OPERATING POINT
    set macro_log [run_deck macro$suffix [measure::macro_taps_deck \
        "linearity: macro operating point at code $check_code, range $range, with every fine tap" $check_code $range]]
    if {$range} {
        file rename -force [file join $folder taps.raw] [file join $folder taps$suffix.raw]
    }
    set taps [measure::macro_taps [file join $folder taps$suffix.raw]]
    lassign [measure::indexed $macro_log macro 2] macro_out vrefp

    # BUFFER TRANSFER
    # The buffer with its own bias block and enable shifter, in unity gain, at each tap voltage that the
    # codes need and at the check code's tap.
    set levels [lmap code [concat $codes $check_code] {lindex $taps $code}]

    # The buffer's own offset at the bottom, middle and top of its range, as the block bench takes it
    set probes {}
    if {$mode eq "inl"} {
        set probes [expr {$range ? {low 1.3 mid 1.5 high 1.7} : {low 0.7 mid 1.5 high 2.3}}]
        lappend levels {*}[dict values $probes]
    }
    set outputs [measure::indexed [run_deck buffer$suffix [measure::buffer_deck \
        "linearity: output buffer's DC transfer at [llength $levels] tap voltages, range $range" $levels $range]] \
        out [llength $levels]]

    # CHECK OF THE COMPOSITION
    # At the nominal point the buffer alone must give the macro's own output at the check code, within
    # 0.05 LSB of the first range in either range. Under mismatch the two buffers are separate draws, so
    # their difference is printed but not held to the bound.
    set count [llength $codes]
    set composed [lindex $outputs $count]
    set error_lsb [expr {($composed - $macro_out) / $lsb}]
    figure ${prefix}compose_error_lsb $error_lsb
    set nominal [expr {![info exists ::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) eq ""}]
    if {$nominal && abs($composed - $macro_out) > 0.05 * $lsb_nominal} {
        error "linearity: range $range: the buffer alone gives [format %.4f $composed] V at code $check_code against the macro's [format %.4f $macro_out] V"
    }

    # FIGURES
    set probe_outputs [lrange $outputs [expr {$count + 1}] end]
    set outputs [lrange $outputs 0 [expr {$count - 1}]]
    set fd [open [file join $folder transfer$suffix.txt] w]
    puts $fd "code tap_v vout_v"
    foreach code $codes output $outputs {
        puts $fd [format "%d %.9f %.9f" $code [lindex $taps $code] $output]
    }
    close $fd
    if {$mode eq "dnl"} {
        lassign [measure::extremes [measure::dnl $outputs]] high low
        figure ${prefix}dnl_lsb $high
        figure ${prefix}dnl_lsb $low
        figure ${prefix}lsb_mv [expr {1000 * ([lindex $outputs end] - [lindex $outputs 0]) / 1023}]
    } else {
        lassign [measure::extremes [measure::inl $codes $outputs]] high low
        figure ${prefix}inl_lsb $high
        figure ${prefix}inl_lsb $low

        # The ladder's own part, from the taps alone, and the quarter-scale boundary as one tap's error
        set boundaries {}
        foreach code $codes {
            lappend boundaries [lindex $taps $code]
        }
        set ladder [measure::inl $codes $boundaries]
        lassign [measure::extremes $ladder] high low
        figure ${prefix}ladder_inl_lsb $high
        figure ${prefix}ladder_inl_lsb $low
        figure ${prefix}tap256_error_lsb [lindex $ladder 8]

        foreach {name level} $probes output $probe_outputs {
            figure ${prefix}buffer_offset_${name}_mv [expr {1000 * ($output - $level)}]
        }
    }
    figure ${prefix}vrefp_v $vrefp
    figure ${prefix}vrefn_v [lindex $taps 0]
}

linearity 0 $codes
linearity 1 $codes
