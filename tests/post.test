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
        lappend rows [list $t $value $code $vrefn 1.5 0.0]
    }
    return $rows
}

set settle_header "time v(vout) v(code9) v(xdut.vrefn) v(xdut.vmid) v(en_range)"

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

# Wake-up from PD at 300 ns: VOUT held at 0 V, then from the given delay an exponential with tau to the
# final value, a run of 2.5 us. READY rises at the given times after PD and falls again at the fall times.
proc wake_rows {delay tau final code {ready_at 1.6e-6} {ready_falls {}}} {
    set rows {}
    for {set step 0} {$step <= 5000} {incr step} {
        set t [expr {$step * 0.5e-9}]
        set pd [expr {$t < 300e-9 ? 1.8 : 0.0}]
        set value [expr {$t < 300e-9 + $delay ? 0.0 : $final * (1 - exp(-($t - 300e-9 - $delay) / $tau))}]
        set ready 0.0
        foreach rise $ready_at fall [concat $ready_falls {{}}] {
            if {$rise ne "" && $t >= 300e-9 + $rise && ($fall eq "" || $t < 300e-9 + $fall)} {
                set ready 1.8
            }
        }
        lappend rows [list $t $value $pd $ready $code]
    }
    return $rows
}

set wake_header "time v(vout) v(pd) v(ready) v(code_value)"

proc wake_case {name code final args} {
    set folder [makeDirectory $name]
    write_table [file join $folder wake.txt] $::wake_header [wake_rows 1.2e-6 50e-9 $final $code {*}$args]
    return $folder
}

proc wake_figure {output name} {
    set values [lmap {all value} [figures $output $name] {set value}]
    if {[llength $values] != 1} {
        error "$name printed [llength $values] times"
    }
    return [lindex $values 0]
}

set lsb [expr {1.6 / 1024}]

test wake-1 {wake time to 2 LSB of the ideal output, not of the run's own end} -body {
    set found {}
    # Final 1 LSB high: 3 LSB left at the crossing; 1 LSB low: 1 LSB left; on the ideal: 2 LSB left
    foreach code {1023 512 557 0} final_lsb {1024 511 557 0} left {3 1 2 2} {
        set folder [wake_case wake_known_$code $code [expr {0.7 + $final_lsb * $lsb}]]
        set time [wake_figure [run_post $folder wake] t_wake_ns]
        lappend found [expr {abs($time - (1200 + 50 * log((0.7 + $final_lsb * $lsb) / ($left * $lsb)))) < 1}]
    }
    set found
} -result {1 1 1 1}

test wake-2 {VOUT error at READY, in LSB, negative while VOUT is still rising to its code} -setup {
    set final [expr {0.7 + 512 * $lsb}]
    set folder [wake_case wake_ready_known 512 $final 1.35e-6]
} -body {
    set output [run_post $folder wake]
    set expected [expr {-$final * exp(-3) / $lsb}]
    list [expr {abs([wake_figure $output ready_err_lsb] / $expected - 1) < 0.01}] \
        [format %.1f [wake_figure $output t_ready_ns]]
} -result {1 1350.0}

test wake-3 {READY after VOUT has settled 1 LSB high reads +1 LSB} -setup {
    set folder [wake_case wake_ready_high 1023 [expr {0.7 + 1024 * $lsb}] 2.0e-6]
} -body {
    format %.2f [wake_figure [run_post $folder wake] ready_err_lsb]
} -result {1.00}

test wake-4 {READY long before VOUT moves reads the whole output as error} -setup {
    set folder [wake_case wake_ready_early 1023 [expr {0.7 + 1023 * $lsb}] 0.5e-6]
} -body {
    format %.0f [wake_figure [run_post $folder wake] ready_err_lsb]
} -result [format %.0f [expr {-(0.7 + 1023 * $lsb) / $lsb}]]

test wake-5 {an output stuck at 0 V fails} -setup {
    set folder [wake_case wake_stuck 1023 0.0]
} -body {
    run_post $folder wake
} -returnCodes error -match glob -result {*VOUT never stays within 2 LSB of 2.29844 V*}

test wake-6 {an output 3 LSB from its code fails} -setup {
    set folder [wake_case wake_offset 512 [expr {0.7 + 515 * $lsb}]]
} -body {
    run_post $folder wake
} -returnCodes error -match glob -result {*VOUT never stays*}

test wake-7 {a garbled table fails} -setup {
    set folder [makeDirectory wake_garbled]
    file copy -force [file join $here cases wake_garbled.txt] [file join $folder wake.txt]
} -body {
    run_post $folder wake
} -returnCodes error -match glob -result {*wake.txt line 5 has 4 values for 5 columns*}

test wake-8 {a missing table fails} -setup {
    set folder [makeDirectory wake_missing]
} -body {
    run_post $folder wake
} -returnCodes error -match glob -result {*no table*wake.txt*}

test wake-9 {an output that arrives at the end of the run fails} -setup {
    set folder [makeDirectory wake_late]
    write_table [file join $folder wake.txt] $wake_header \
        [wake_rows 2.0e-6 20e-9 [expr {0.7 + 1023 * $lsb}] 1023]
} -body {
    run_post $folder wake
} -returnCodes error -match glob -result {*too close to the end of the run*}

test wake-10 {a READY that never rises fails} -setup {
    set folder [wake_case wake_no_ready 1023 [expr {0.7 + 1023 * $lsb}] {}]
} -body {
    run_post $folder wake
} -returnCodes error -match glob -result {*READY never rises*}

test wake-11 {a READY that rises twice fails} -setup {
    set folder [wake_case wake_ready_twice 1023 [expr {0.7 + 1023 * $lsb}] {1.0e-6 1.6e-6} {1.2e-6}]
} -body {
    run_post $folder wake
} -returnCodes error -match glob -result {*not one rising edge*}

test wake-12 {a code column that holds no single code fails} -setup {
    set folder [wake_case wake_half_code 511.5 [expr {0.7 + 512 * $lsb}]]
} -body {
    run_post $folder wake
} -returnCodes error -match glob -result {*not one code*}

# Steps of size LSB (one unless given) from base up at 100 ns and back at 420 ns, a run of 740 ns in 0.5 ns points, with
# VREFN 0.7 V and VREFP 2.3 V, so one LSB is 1.5625 mV. VOUT follows each step with tau, lands back
# short by back_lsb, and adds the pulse {step from_ns to_ns height_lsb} above the new level. Column
# line 0 is on throughout and line 1 only between the edges; a bump {line step height_v} lifts a COL
# line, or lowers a COLB line for negative heights. Row line 0 is on throughout. INV follows CODE5
# inv_lag late.
proc step_rows {base tau {back_lsb 0.0} {pulse {}} {bumps {}} {inv_lag 0.0} {size 1}} {
    set lsb 1.5625e-3
    set edges {100e-9 420e-9}
    set rows {}
    for {set point 0} {$point <= 1480} {incr point} {
        set t [expr {$point * 0.5e-9}]
        set code [expr {$t >= 100e-9 && $t < 420e-9 ? $base + $size : $base}]
        set level [expr {0.7 + $base * $lsb}]
        set value $level
        if {$t >= 100e-9} {
            set value [expr {$level + $size * $lsb * (1 - exp(-($t - 100e-9) / $tau))}]
        }
        if {$t >= 420e-9} {
            set from $value
            set at_edge [expr {$level + $size * $lsb * (1 - exp(-320e-9 / $tau))}]
            set to [expr {$level + $back_lsb * $lsb}]
            set value [expr {$to + ($at_edge - $to) * exp(-($t - 420e-9) / $tau)}]
        }
        if {[llength $pulse]} {
            lassign $pulse step from_ns to_ns height
            set edge [lindex $edges $step]
            if {$t >= $edge + $from_ns * 1e-9 && $t < $edge + $to_ns * 1e-9} {
                set new [expr {$step == 0 ? $level + $size * $lsb : $level + $back_lsb * $lsb}]
                set value [expr {$new + $height * $lsb}]
            }
        }
        set row [list $t $value 3.3 2.3 0.7]
        for {set bit 0} {$bit < 10} {incr bit} {
            lappend row [expr {($code >> $bit) & 1 ? 1.8 : 0.0}]
        }
        # INV follows CODE5 by inv_lag; the column bits follow the code at once
        set inv_code [expr {$t - $inv_lag >= 100e-9 && $t - $inv_lag < 420e-9 ? $base + $size : $base}]
        lappend row [expr {($inv_code >> 5) & 1 ? 3.3 : 0.0}]
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend row [expr {($code >> $bit) & 1 ? 3.3 : 0.0}]
        }
        set between [expr {$t >= 101e-9 && $t < 421e-9}]
        set cols {}
        set colbs {}
        set word_lines {}
        set word_lines_b {}
        for {set line 0} {$line < 32} {incr line} {
            set on [expr {$line == 0 || ($line == 1 && $between)}]
            set col [expr {$on ? 3.3 : 0.0}]
            set colb [expr {$on ? 0.0 : 3.3}]
            foreach bump $bumps {
                lassign $bump bump_line step height
                set edge [lindex $edges $step]
                if {$bump_line == $line && $t >= $edge + 5e-9 && $t < $edge + 10e-9} {
                    if {$height > 0} {
                        set col [expr {$col + $height}]
                    } else {
                        set colb [expr {$colb + $height}]
                    }
                }
            }
            lappend cols $col
            lappend colbs $colb
            lappend word_lines [expr {$line == 0 ? 3.3 : 0.0}]
            lappend word_lines_b [expr {$line == 0 ? 0.0 : 3.3}]
        }
        lappend rows [concat $row $cols $colbs $word_lines $word_lines_b 0.0]
    }
    return $rows
}

set step_header "time v(vout) v(avdd) v(xdut.vrefp) v(xdut.vrefn)"
for {set bit 0} {$bit < 10} {incr bit} {
    append step_header " v(code$bit)"
}
append step_header " v(xdut.inv) v(xdut.a0) v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4)"
foreach prefix {col colb row rowb} {
    for {set line 0} {$line < 32} {incr line} {
        append step_header " v(xdut.$prefix$line)"
    }
}
append step_header " v(en_range)"

proc step_case {name args} {
    set folder [makeDirectory $name]
    write_table [file join $folder small_steps.txt] $::step_header [step_rows {*}$args]
    return $folder
}

proc step_figures {output} {
    set found {}
    foreach name {step_lsb excursion_lsb settle_ns impulse_nvs col_peak_v} {
        set values [lmap {all value} [figures $output $name] {set value}]
        if {[llength $values] != 1} {
            error "$name printed [llength $values] times"
        }
        lappend found $values
    }
    return $found
}

test small-steps-1 {clean steps: tau ln 2 to 0.5 LSB, area one LSB times tau, the short return read as the size} -setup {
    set folder [step_case steps_clean 511 10e-9 0.2]
} -body {
    lassign [step_figures [run_post $folder small_steps]] size excursion settle impulse peak
    # The return lands 0.2 LSB high, 0.8 LSB below the upper level. The code edge is read halfway
    # between the points on either side of it, 0.25 ns before the step.
    list [format %.3f $size] [format %.3f $excursion] [expr {abs($settle - 0.25 - 10 * log(2)) < 0.1}] \
        [expr {abs($impulse - 1.5625e-3 * 10) < 0.0005}] $peak
} -result {0.800 0.000 1 1 0}

test small-steps-2 {a pulse 4 LSB over the new level after the rising edge, and a column bump} -setup {
    set folder [step_case steps_glitch_up 255 10e-9 0.0 {0 20 30 4} {{31 0 0.7} {5 1 -0.4}}]
} -body {
    lassign [step_figures [run_post $folder small_steps]] size excursion settle impulse peak
    # The pulse adds 4 LSB for 10 ns to the area, less the exponential's small share under it
    set expected [expr {1.5625e-3 * (10 + 4 * 10 - 10 * (exp(-2) - exp(-3)))}]
    list [format %.2f $excursion] [expr {$settle > 30 && $settle < 30.6}] \
        [expr {abs($impulse / $expected - 1) < 0.03}] [format %.2f $peak]
} -result {4.00 1 1 0.70}

test small-steps-3 {a pulse 3 LSB under the lower level after the falling edge} -setup {
    set folder [step_case steps_glitch_down 63 10e-9 0.0 {1 10 15 -3} {{7 1 -1.2}}]
} -body {
    lassign [step_figures [run_post $folder small_steps]] size excursion settle impulse peak
    list [format %.2f $excursion] [expr {$settle > 15 && $settle < 15.6}] [format %.2f $peak]
} -result {3.00 1 1.20}

test small-steps-4 {a line that turns on at a step is not an off line} -setup {
    set folder [step_case steps_on_line 600 10e-9 0.0 {} {{1 0 0.5}}]
} -body {
    lindex [step_figures [run_post $folder small_steps]] 4
} -result 0

test small-steps-9 {the inversion select's skew at a row carry, and none printed without one} -body {
    set skewed [run_post [step_case steps_skew 511 10e-9 0.0 {} {} 1.0e-9] small_steps]
    set plain [run_post [step_case steps_no_carry 600 10e-9] small_steps]
    list [format %.0f [lindex [figures $skewed inv_skew_ps] 1]] [llength [figures $plain inv_skew_ps]] \
        [lindex [figures $plain row_peak_v] 1]
} -result {1000 0 0}

test small-steps-10 {a 64-LSB step: its size, and the settling to 1 LSB each way for the curve} -body {
    set output [run_post [step_case steps_64 480 10e-9 0.0 {} {} 0.0 64] small_steps]
    set found [list [format %.2f [lindex [figures $output step_lsb] 1]]]
    foreach name {settle_ns t_up_1lsb_ns t_down_1lsb_ns} expected {128 64 64} {
        lappend found [expr {abs([lindex [figures $output $name] 1] - 0.25 - 10 * log($expected)) < 0.1}]
    }
    set found
} -result {64.00 1 1 1}

test small-steps-12 {a four-LSB step across CODE5: the skew of the column bits that change, the others left out} -body {
    # 510 to 514: A0 stays low and A1 high, A2 to A4 change with CODE5
    set output [run_post [step_case steps_4_carry 510 10e-9 0.0 {} {} 0.5e-9 4] small_steps]
    list [format %.2f [lindex [figures $output step_lsb] 1]] [format %.0f [lindex [figures $output inv_skew_ps] 1]]
} -result {4.00 500}

test small-steps-11 {a bit and INV that hold still but wander by coupled charge have no edges} -setup {
    set folder [makeDirectory steps_wander]
    set rows {}
    foreach row [step_rows 600 10e-9] {
        # CODE9 and INV low, lifted 50 mV and 0.2 V for 2 ns after each code edge
        set t [lindex $row 0]
        set lift [expr {($t >= 100e-9 && $t < 102e-9) || ($t >= 420e-9 && $t < 422e-9)}]
        lappend rows [lreplace $row 14 15 [expr {$lift ? 0.05 : 0.0}] [expr {$lift ? 0.2 : 0.0}]]
    }
    write_table [file join $folder small_steps.txt] $step_header $rows
} -body {
    set output [run_post $folder small_steps]
    list [format %.2f [lindex [figures $output step_lsb] 1]] [llength [figures $output inv_skew_ps]]
} -result {1.00 0}

test small-steps-5 {a missing table fails} -setup {
    set folder [makeDirectory steps_missing]
} -body {
    run_post $folder small_steps
} -returnCodes error -match glob -result {*no table*small_steps.txt*}

test small-steps-6 {a run that does not come back to its base code fails} -setup {
    set folder [makeDirectory steps_no_return]
    set rows {}
    foreach row [step_rows 600 10e-9] {
        # CODE1 rises at the second edge, so the code goes 600, 601, 602
        lappend rows [lreplace $row 6 6 [expr {[lindex $row 0] >= 420e-9 ? 1.8 : 0.0}]]
    }
    write_table [file join $folder small_steps.txt] $step_header $rows
} -body {
    run_post $folder small_steps
} -returnCodes error -match glob -result {*codes {600 601 602}, not up and back*}

test small-steps-7 {a run cut before its second edge fails} -setup {
    set folder [makeDirectory steps_short]
    write_table [file join $folder small_steps.txt] $step_header [lrange [step_rows 600 10e-9] 0 700]
} -body {
    run_post $folder small_steps
} -returnCodes error -match glob -result {*not two*}

test small-steps-8 {a row cut short fails} -setup {
    set folder [makeDirectory steps_garbled]
    set rows [step_rows 600 10e-9]
    lset rows 300 [lrange [lindex $rows 300] 0 end-1]
    write_table [file join $folder small_steps.txt] $step_header $rows
} -body {
    run_post $folder small_steps
} -returnCodes error -match glob -result {*line 302 has 149 values for 150 columns*}

# RANGE CHANGE
# Code 557, awake in the first range, RANGE up at 2.0 us; VOUT leaves its first-range level 100 ns later
# with the time constant given and tends to final (the second range's ideal output plus offset volts).
# READY falls at 2.06 us and rises again at ready_at; PD rises at 4.1 us when pd is set. The supply current
# is 1.0 mA awake and 0.5 uA in power-down.
proc change_rows {tau ready_at {offset 0.0} {pd 1} {ready_falls 1}} {
    set start [expr {0.7 + 557 * 1.6 / 1024}]
    set final [expr {1.3 + 557 * 0.4 / 1024 + $offset}]
    set stop [expr {$pd ? 5.6e-6 : 4.1e-6}]
    set rows {}
    for {set step 0} {$step * 5e-9 <= $stop + 1e-12} {incr step} {
        set t [expr {$step * 5e-9}]
        set pd_level [expr {$t < 100e-9 || ($pd && $t >= 4.1e-6) ? 1.8 : 0.0}]
        set range [expr {$t < 2.0e-6 ? 0.0 : 1.8}]
        set value [expr {$t < 2.1e-6 ? $start : $final + ($start - $final) * exp(-($t - 2.1e-6) / $tau)}]
        if {$pd && $t >= 4.1e-6} {
            set value 0.0
        }
        set ready [expr {$t >= 1.745e-6 && ($t < 2.06e-6 || !$ready_falls) || $t >= $ready_at ? 1.8 : 0.0}]
        if {$pd && $t >= 4.1e-6} {
            set ready 0.0
        }
        set current [expr {$pd_level > 0 && $t > 1e-6 ? -0.5e-6 : -1.0e-3}]
        lappend rows [list $t $value $pd_level $ready $range 557 [expr {$range > 0 ? 1.8 : 0.0}] $current 0.0]
    }
    return $rows
}

set change_header "time v(vout) v(pd) v(ready) v(range) v(code_value) v(xdut.en_range) i(vavdd) i(vdvdd)"

proc change_case {name args} {
    set folder [makeDirectory $name]
    write_table [file join $folder range_change.txt] $::change_header [change_rows {*}$args]
    return [run_post $folder range_change]
}

test range-change-1 {settling into 2 LSB of the second range, READY's error and the currents} -body {
    set output [change_case change_known 200e-9 3.4e-6 1e-3]
    # 52.7 mV into a 0.78 mV band: 200 ns times ln(52.7 / 0.78) after the 100 ns delay
    list [expr {abs([wake_figure $output t_change_ns] - 942) < 3}] [format %.0f [wake_figure $output t_ready_change_ns]] \
        [format %.2f [wake_figure $output ready_err_lsb]] [format %.2f [wake_figure $output level_err_lsb]] \
        [format %.3f [wake_figure $output idd_active_ma]] [format %.3f [wake_figure $output idd_pd_ua]]
} -result {1 1400 0.19 2.57 1.000 0.500}

test range-change-2 {READY that rises again before VOUT has settled reads as an error} -body {
    set output [change_case change_early 400e-9 2.6e-6]
    list [expr {[wake_figure $output ready_margin_ns] < 0}] [expr {[wake_figure $output ready_err_lsb] > 2}]
} -result {1 1}

test range-change-3 {READY that never falls at the change fails} -body {
    change_case change_ready_high 200e-9 3.4e-6 0.0 1 0
} -returnCodes error -match glob -result {*READY edges {} after the change, not a fall and a rise*}

test range-change-4 {a run without power-down prints no current} -body {
    set output [change_case change_no_pd 200e-9 3.4e-6 0.0 0]
    list [llength [figures $output idd_active_ma]] [expr {abs([wake_figure $output t_change_ns] - 942) < 3}]
} -result {0 1}

cleanupTests
