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

# Exponential steps with the time constants given, at the code edges of the settle bench
proc settle_rows {taus} {
    set levels {0.7 2.2984375 0.7 2.2984375 1.1}
    set edges {0.2e-6 0.8e-6 1.4e-6 2.0e-6}
    set rows {}
    for {set step 0} {$step <= 26000} {incr step} {
        set t [expr {$step * 0.1e-9}]
        set value [lindex $levels 0]
        set code 0.0
        foreach edge $edges tau $taus from [lrange $levels 0 end-1] to [lrange $levels 1 end] index {0 1 2 3} {
            if {$t >= $edge} {
                set value [expr {$to + ($from - $to) * exp(-($t - $edge) / $tau)}]
                set code [expr {$index % 2 == 0 ? 1.8 : 0.0}]
            }
        }
        lappend rows [list $t $value $code]
    }
    return $rows
}

test settle-1 {rise, fall and the step to 256 take tau times ln(1600 / 1 LSB)} -setup {
    set folder [makeDirectory settle_known]
    write_table [file join $folder settle.txt] "time v(vout) v(code9)" [settle_rows {20e-9 30e-9 20e-9 40e-9}]
} -body {
    set output [run_post $folder settle]
    set rise [lindex [figures $output t_rise_ns] 1]
    lassign [lmap {all value} [figures $output t_fall_ns] {set value}] fall quarter
    # 1.6 V over 1.5625 mV is ln(1024) tau; the last step is 1.2 V, ln(768) tau
    list [expr {abs($rise - 20 * log(1024)) < 0.3}] [expr {abs($fall - 30 * log(1024)) < 0.3}] \
        [expr {abs($quarter - 40 * log(768)) < 0.3}]
} -result {1 1 1}

test settle-2 {a missing table fails} -setup {
    set folder [makeDirectory settle_missing]
} -body {
    run_post $folder settle
} -returnCodes error -match glob -result {*no table*}

test settle-3 {a run with one code edge too few fails} -setup {
    set folder [makeDirectory settle_short]
    write_table [file join $folder settle.txt] "time v(vout) v(code9)" [lrange [settle_rows {20e-9 30e-9 20e-9 40e-9}] 0 19000]
} -body {
    run_post $folder settle
} -returnCodes error -match glob -result {*not rise, fall, rise, fall*}

test dnl-1 {the DNL post wants all 1024 codes} -setup {
    set folder [makeDirectory dnl_short]
    set rows {}
    for {set k 0} {$k < 1000} {incr k} { lappend rows [list $k [expr {0.7 + $k * 1.5625e-3}]] }
    write_table [file join $folder dnl.txt] "v-sweep v(vout)" $rows
} -body {
    run_post $folder dnl
} -returnCodes error -match glob -result {*1000 codes, not 1024*}

test dnl-2 {the DNL post prints the largest then the smallest step error} -setup {
    set folder [makeDirectory dnl_known]
    set rows {}
    for {set k 0} {$k < 1024} {incr k} {
        lappend rows [list $k [expr {0.7 + $k * 1.5625e-3 + ($k == 100 ? 0.3 * 1.5625e-3 : 0)}]]
    }
    write_table [file join $folder dnl.txt] "v-sweep v(vout)" $rows
} -body {
    set output [run_post $folder dnl]
    lmap {all value} [figures $output dnl_lsb] {format %.2f $value}
} -result {0.30 -0.30}

test inl-1 {the INL post refuses a sweep that asked for code 1024} -setup {
    set folder [makeDirectory inl_wrapped]
    set rows {}
    for {set j 0} {$j <= 32} {incr j} {
        set code [expr {$j < 32 ? 32 * $j : 1024}]
        lappend rows [list $j $code [expr {0.7 + ($code % 1024) * 1.5625e-3}]]
    }
    write_table [file join $folder inl.txt] "v-sweep v(code_value) v(vout)" $rows
} -body {
    run_post $folder inl
} -returnCodes error -match glob -result {*not 0, 32, ... 992, 1023*}

test inl-2 {the INL post on a bow of 0.8 LSB} -setup {
    set folder [makeDirectory inl_known]
    set rows {}
    for {set j 0} {$j <= 32} {incr j} {
        set code [expr {$j < 32 ? 32 * $j : 1023}]
        set volt [expr {0.7 + $code * 1.5625e-3 + 0.8 * 1.5625e-3 * sin(3.141592653589793 * $code / 1023.0)}]
        lappend rows [list $j $code $volt]
    }
    write_table [file join $folder inl.txt] "v-sweep v(code_value) v(vout)" $rows
} -body {
    set output [run_post $folder inl]
    lmap {all value} [figures $output inl_lsb] {format %.2f $value}
} -result {0.80 0.00}

cleanupTests
