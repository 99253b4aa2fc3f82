#!/usr/bin/env tclsh
# Usage: tclsh scripts/post.tcl dnl|inl|settle|wake, in a run folder named by SIGNOFF_DIR (default: here).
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
    dnl {
        set volts [measure::column [table dnl.txt] v(vout)]
        if {[llength $volts] != 1024} {
            error "post: dnl.txt holds [llength $volts] codes, not 1024"
        }
        lassign [measure::extremes [measure::dnl $volts]] high low
        figure dnl_lsb $high
        figure dnl_lsb $low
        figure lsb_mv [expr {1000 * ([lindex $volts end] - [lindex $volts 0]) / 1023}]
    }
    inl {
        set data [table inl.txt]
        set codes {}
        foreach value [measure::column $data v(code_value)] {
            lappend codes [expr {round($value)}]
        }
        set expected {}
        for {set j 0} {$j < 32} {incr j} {
            lappend expected [expr {32 * $j}]
        }
        lappend expected 1023
        if {$codes ne $expected} {
            error "post: inl.txt holds the codes {$codes}, not 0, 32, ... 992, 1023"
        }
        lassign [measure::extremes [measure::inl $codes [measure::column $data v(vout)]]] high low
        figure inl_lsb $high
        figure inl_lsb $low
    }
    settle {
        # Steps: 0 to 1023, 1023 to 0, 0 to 1023, 1023 to 256, each held to the next edge of CODE9.
        set data [table settle.txt]
        set times [measure::column $data time]
        set vout [measure::column $data v(vout)]
        set steps [measure::edges $times [measure::column $data v(code9)]]
        if {[llength $steps] != 4 || [lsearch -index 1 -all $steps 1] ne {0 2}} {
            error "post: settle.txt has the code edges {$steps}, not rise, fall, rise, fall"
        }
        set starts [lsearch -index 0 -all -inline -subindices $steps *]
        set stops [concat [lrange $starts 1 end] [lindex $times end]]
        set finals {}
        set results {}
        foreach start $starts stop $stops {
            lassign [measure::settle $times $vout $start $stop $lsb_nominal] time final
            lappend finals $final
        }
        set lsb [expr {([lindex $finals 0] - [lindex $finals 1]) / 1023}]
        foreach start $starts stop $stops {
            lappend results [lindex [settle_or_window $times $vout $start $stop $lsb] 0]
        }
        figure t_rise_ns [expr {1e9 * [lindex $results 0]}]
        figure t_fall_ns [expr {1e9 * [lindex $results 1]}]
        figure t_fall_ns [expr {1e9 * [lindex $results 3]}]
        figure lsb_mv [expr {1000 * $lsb}]
    }
    wake {
        foreach file {wake_1023.txt wake_512.txt} {
            set data [table $file]
            set times [measure::column $data time]
            set steps [measure::edges $times [measure::column $data v(pd)]]
            if {[llength $steps] != 1 || [lindex $steps 0 1] != -1} {
                error "post: $file has the PD edges {$steps}, not one falling edge"
            }
            set start [lindex $steps 0 0]
            set time [lindex [settle_or_window $times [measure::column $data v(vout)] $start [lindex $times end] \
                [expr {2 * $lsb_nominal}]] 0]
            figure t_wake_ns [expr {1e9 * $time}]
        }
    }
    default {
        puts stderr "usage: post.tcl dnl|inl|settle|wake"
        exit 1
    }
}
