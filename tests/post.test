package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set post [file join $here .. scripts post.tcl]

proc run_post {folder what} {
    set ::env(SIGNOFF_DIR) $folder
    exec tclsh $::post $what 2>@1
}

proc write_table {path header rows} {
    set fd [open $path w]
    puts $fd $header
    foreach row $rows {
        puts $fd [join $row " "]
    }
    close $fd
}

proc figures {output name} {
    regexp -all -inline -line "^$name = (\\S+)" $output
}

# Exponential steps with the time constants given, at the code edges of the settle bench: codes 0, 1023,
# 0, 557, 0, 1023, 256. VREFN dips by dip volts for 50 ns, 10 ns after the first fall, and VMID stays at 1.5 V.
proc settle_rows {taus {dip 0.0} {stop 38000}} {
    set lsb 1.5625e-3
    set levels {}
    foreach code {0 1023 0 557 0 1023 256} {
        lappend levels [expr {0.7 + $code * $lsb}]
    }
    set edges {0.2e-6 0.8e-6 1.4e-6 2.0e-6 2.6e-6 3.2e-6}
    set rows {}
    for {set step 0} {$step <= $stop} {incr step} {
        set t [expr {$step * 0.1e-9}]
        set value [lindex $levels 0]
        set code 0.0
        foreach edge $edges tau $taus from [lrange $levels 0 end-1] to [lrange $levels 1 end] index {0 1 2 3 4 5} {
            if {$t >= $edge} {
                set value [expr {$to + ($from - $to) * exp(-($t - $edge) / $tau)}]
                set code [expr {$index % 2 == 0 ? 1.8 : 0.0}]
            }
        }
        set vrefn [expr {$t >= 0.81e-6 && $t < 0.86e-6 ? 0.7 - $dip : 0.7}]
        lappend rows [list $t $value $code $vrefn 1.5]
    }
    return $rows
}

set settle_header "time v(vout) v(code9) v(xdut.vrefn) v(xdut.vmid)"

test settle-1 {each step takes tau times ln(steps in LSB), each figure from its own step} -setup {
    set folder [makeDirectory settle_known]
    write_table [file join $folder settle.txt] $settle_header [settle_rows {20e-9 30e-9 25e-9 35e-9 15e-9 40e-9}]
} -body {
    set output [run_post $folder settle]
    set found {}
    foreach name {t_rise_ns t_fall_ns t_mid_ns} {
        lappend found [lmap {all value} [figures $output $name] {format %.0f $value}]
    }
    set found
} -result [list \
    [list [format %.0f [expr {20 * log(1023)}]] [format %.0f [expr {15 * log(1023)}]]] \
    [list [format %.0f [expr {30 * log(1023)}]] [format %.0f [expr {40 * log(767)}]]] \
    [list [format %.0f [expr {25 * log(557)}]] [format %.0f [expr {35 * log(557)}]]]]

test settle-2 {a missing table fails} -setup {
    set folder [makeDirectory settle_missing]
} -body {
    run_post $folder settle
} -returnCodes error -match glob -result {*no table*}

test settle-3 {a run with one code edge too few fails} -setup {
    set folder [makeDirectory settle_short]
    write_table [file join $folder settle.txt] $settle_header [settle_rows {20e-9 30e-9 25e-9 35e-9 15e-9 40e-9} 0.0 31000]
} -body {
    run_post $folder settle
} -returnCodes error -match glob -result {*not six alternating*}

test settle-4 {an output stuck at one level fails, rather than reading as settled} -setup {
    set folder [makeDirectory settle_stuck]
    set rows {}
    foreach row [settle_rows {20e-9 30e-9 25e-9 35e-9 15e-9 40e-9}] {
        lappend rows [lreplace $row 1 1 0.0]
    }
    write_table [file join $folder settle.txt] $settle_header $rows
} -body {
    run_post $folder settle
} -returnCodes error -match glob -result {*far from 1.6 V*}

test settle-5 {the VREFN kick on the falling step, in mV} -setup {
    set folder [makeDirectory settle_kick]
    write_table [file join $folder settle.txt] $settle_header [settle_rows {20e-9 30e-9 25e-9 35e-9 15e-9 40e-9} 4e-3]
} -body {
    set output [run_post $folder settle]
    list [format %.2f [lindex [figures $output vrefn_kick_mv] 1]] [format %.2f [lindex [figures $output vmid_kick_mv] 1]]
} -result {4.00 0.00}

# Wake-up from PD at 300 ns: VOUT held at 0 V, then from the given delay an exponential with tau to
# the final value, a run of 2.5 us
proc wake_rows {delay tau final} {
    set rows {}
    for {set step 0} {$step <= 5000} {incr step} {
        set t [expr {$step * 0.5e-9}]
        set pd [expr {$t < 300e-9 ? 1.8 : 0.0}]
        set value [expr {$t < 300e-9 + $delay ? 0.0 : $final * (1 - exp(-($t - 300e-9 - $delay) / $tau))}]
        lappend rows [list $t $value $pd]
    }
    return $rows
}

proc wake_case {name finals} {
    set folder [makeDirectory $name]
    foreach code {1023 512 557} final $finals {
        write_table [file join $folder wake_$code.txt] "time v(vout) v(pd)" [wake_rows 1.2e-6 50e-9 $final]
    }
    return $folder
}

test wake-1 {wake time to 2 LSB of the ideal output, not of the run's own end} -setup {
    set lsb [expr {1.6 / 1024}]
    set folder [wake_case wake_known [list [expr {0.7 + 1024 * $lsb}] [expr {0.7 + 511 * $lsb}] \
        [expr {0.7 + 557 * $lsb}]]]
} -body {
    set output [run_post $folder wake]
    lassign [lmap {all value} [figures $output t_wake_ns] {set value}] full half mid
    # Final 1 LSB high: 3 LSB left at the crossing; 1 LSB low: 1 LSB left; on the ideal: 2 LSB left
    list [expr {abs($full - (1200 + 50 * log((0.7 + 1024 * $lsb) / (3 * $lsb)))) < 1}] \
        [expr {abs($half - (1200 + 50 * log((0.7 + 511 * $lsb) / $lsb))) < 1}] \
        [expr {abs($mid - (1200 + 50 * log((0.7 + 557 * $lsb) / (2 * $lsb)))) < 1}]
} -result {1 1 1}

test wake-2 {an output stuck at 0 V fails} -setup {
    set folder [wake_case wake_stuck {0 0 0}]
} -body {
    run_post $folder wake
} -returnCodes error -match glob -result {*wake_1023.txt VOUT never stays within 2 LSB of 2.29844 V*}

test wake-3 {an output 3 LSB from its code fails} -setup {
    set lsb [expr {1.6 / 1024}]
    set folder [wake_case wake_offset [list [expr {0.7 + 1023 * $lsb}] [expr {0.7 + 515 * $lsb}] \
        [expr {0.7 + 557 * $lsb}]]]
} -body {
    run_post $folder wake
} -returnCodes error -match glob -result {*wake_512.txt VOUT never stays*}

test wake-4 {a garbled table fails} -setup {
    set folder [wake_case wake_garbled [list 2.2984375 1.5 1.5703125]]
    file copy -force [file join $here cases wake_garbled.txt] [file join $folder wake_557.txt]
} -body {
    run_post $folder wake
} -returnCodes error -match glob -result {*wake_557.txt line 5 has 2 values for 3 columns*}

test wake-5 {a missing code fails} -setup {
    set folder [wake_case wake_missing [list 2.2984375 1.5 1.5703125]]
    file delete [file join $folder wake_512.txt]
} -body {
    run_post $folder wake
} -returnCodes error -match glob -result {*no table*wake_512.txt*}

test wake-6 {an output that arrives at the end of the run fails} -setup {
    set folder [makeDirectory wake_late]
    foreach code {1023 512 557} {
        write_table [file join $folder wake_$code.txt] "time v(vout) v(pd)" \
            [wake_rows 2.0e-6 20e-9 [expr {0.7 + $code * 1.6 / 1024}]]
    }
} -body {
    run_post $folder wake
} -returnCodes error -match glob -result {*too close to the end of the run*}

cleanupTests
