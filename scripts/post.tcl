#!/usr/bin/env tclsh
# Usage: tclsh scripts/post.tcl settle|wake, in a run folder named by SIGNOFF_DIR (default: here).
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set lsb_nominal [expr {1.6 / 1024}]

proc table {name} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    return [measure::read_table [file join $folder $name]]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc settle_or_window {times values start stop band} {
    lassign [measure::settle $times $values $start $stop $band] time final settled
    if {!$settled} {
        puts "note: still outside the band at the end of the window from [format %.4g $start] s"
        set time [expr {$stop - $start}]
    }
    return [list $time $final]
}

switch -- [lindex $argv 0] {
    settle {
        # Steps: 0 to 1023, 1023 to 0, 0 to 557, 557 to 0, 0 to 1023, 1023 to 256, each held to the next
        # edge of CODE9, which toggles at every step.
        set data [table settle.txt]
        set times [measure::column $data time]
        set vout [measure::column $data v(vout)]
        set steps [measure::edges $times [measure::column $data v(code9)]]
        if {[lsearch -all -inline -index 1 -subindices $steps *] ne {1 -1 1 -1 1 -1}} {
            error "post: settle.txt has the code edges {$steps}, not six alternating from a rise"
        }
        set starts [lsearch -index 0 -all -inline -subindices $steps *]
        set stops [concat [lrange $starts 1 end] [lindex $times end]]

        # The LSB comes from the settled ends of the first two steps, so each band is one real LSB.
        set finals {}
        foreach start [lrange $starts 0 1] stop [lrange $stops 0 1] {
            lappend finals [lindex [measure::settle $times $vout $start $stop $lsb_nominal] 1]
        }
        set lsb [expr {([lindex $finals 0] - [lindex $finals 1]) / 1023}]
        if {$lsb < 0.5 * $lsb_nominal || $lsb > 1.5 * $lsb_nominal} {
            error "post: the full-scale step spans [format %.4g [expr {1023 * $lsb}]] V, far from 1.6 V"
        }
        set results {}
        foreach start $starts stop $stops {
            lappend results [lindex [settle_or_window $times $vout $start $stop $lsb] 0]
        }
        foreach name {t_rise_ns t_fall_ns t_mid_ns t_mid_ns t_rise_ns t_fall_ns} result $results {
            figure $name [expr {1e9 * $result}]
        }
        figure lsb_mv [expr {1000 * $lsb}]

        # VREFN and VMID kick on the falling full-scale step, against their level just before it
        set fall [lindex $starts 1]
        foreach node {vrefn vmid} {
            set values [measure::column $data v(xdut.$node)]
            set before [measure::value_at $times $values $fall]
            set worst 0.0
            foreach time $times value $values {
                if {$time < $fall || $time > [lindex $stops 1]} continue
                set worst [expr {max($worst, abs($value - $before))}]
            }
            figure ${node}_kick_mv [expr {1000 * $worst}]
        }
    }
    wake {
        # One code a run, from power-down. VOUT must enter 2 LSB of the code's ideal output and stay there
        # to the end of the run, which must leave at least 100 ns to show it. READY must rise once, and
        # the VOUT error at that edge is signed (negative while VOUT is still below its code).
        set band [expr {2 * $lsb_nominal}]
        set data [table wake.txt]
        set times [measure::column $data time]
        set vout [measure::column $data v(vout)]

        lassign [measure::extremes [measure::column $data v(code_value)]] high low
        set code [expr {round($high)}]
        if {$high - $low > 0.01 || abs($high - $code) > 0.01 || $code < 0 || $code > 1023} {
            error "post: wake.txt has CODE_VALUE from [format %.4g $low] to [format %.4g $high] V, not one code"
        }
        set ideal [expr {0.7 + $code * $lsb_nominal}]

        set steps [measure::edges $times [measure::column $data v(pd)]]
        if {[llength $steps] != 1 || [lindex $steps 0 1] != -1} {
            error "post: wake.txt has the PD edges {$steps}, not one falling edge"
        }
        set start [lindex $steps 0 0]
        if {abs([measure::value_at $times $vout $start] - $ideal) <= $band} {
            error "post: wake.txt has VOUT at code $code already when PD falls"
        }

        set stop [lindex $times end]
        lassign [measure::settle $times $vout $start $stop $band $ideal] time
        if {$time <= 0} {
            error "post: wake.txt has VOUT at code $code already when PD falls"
        }
        if {$time >= $stop - $start} {
            error "post: in wake.txt VOUT never stays within 2 LSB of [format %.6g $ideal] V\
                (it ends at [format %.6g [lindex $vout end]] V)"
        }
        if {$stop - ($start + $time) < 100e-9} {
            error "post: in wake.txt VOUT enters its band [format %.0f [expr {1e9 * $time}]] ns\
                after PD, too close to the end of the run to show that it stays"
        }

        # A READY that stays low can still wiggle, and its half swing would read as edges.
        set ready [measure::column $data v(ready)]
        lassign [measure::extremes $ready] high low
        if {$high - $low < 1.0} {
            error "post: in wake.txt READY never rises (it spans [format %.3g $low] to [format %.3g $high] V)"
        }
        set rises [measure::edges $times $ready]
        if {[llength $rises] != 1 || [lindex $rises 0 1] != 1} {
            error "post: wake.txt has the READY edges {$rises}, not one rising edge"
        }
        set ready_at [lindex $rises 0 0]
        if {$ready_at <= $start} {
            error "post: in wake.txt READY rises before PD falls"
        }
        set error_lsb [expr {([measure::value_at $times $vout $ready_at] - $ideal) / $lsb_nominal}]

        puts "note: code $code"
        figure t_wake_ns [expr {1e9 * $time}]
        figure t_ready_ns [expr {1e9 * ($ready_at - $start)}]
        figure ready_err_lsb $error_lsb
    }
    default {
        puts stderr "usage: post.tcl settle|wake"
        exit 1
    }
}
