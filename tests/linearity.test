package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts linearity.tcl]
set fake [file join $here cases fake_sim]

proc write_taps {path taps} {
    set fd [open $path w]
    puts $fd [join $taps \n]
    close $fd
}

# Taps of an ideal ladder, with extra LSB added at the codes given
proc ideal_taps {{extra {}}} {
    set taps {}
    for {set code 0} {$code < 1024} {incr code} {
        set volts [expr {0.7 + $code * 1.5625e-3}]
        if {[dict exists $extra $code]} {
            set volts [expr {$volts + [dict get $extra $code] * 1.5625e-3}]
        }
        lappend taps $volts
    }
    return $taps
}

# Runs the script as signoff would, with the fake simulator first on the path
proc run_linearity {name mode taps settings} {
    set folder [makeDirectory $name]
    write_taps [file join $folder taps.txt] $taps
    foreach variable {FAKE_OFFSET FAKE_SLOPE FAKE_MACRO_SHIFT FAKE_DROP FAKE_GARBLE FAKE_ERROR SIGNOFF_SEED} {
        unset -nocomplain ::env($variable)
    }
    set ::env(FAKE_TAPS) [file join $folder taps.txt]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set fd [open $::env(SIGNOFF_NETLIST) w]
    puts $fd ".subckt outbuf AVDD VSS EN EN_B IBIAS INP INN OUT\n.ends outbuf"
    close $fd
    foreach {variable value} $settings {
        set ::env($variable) $value
    }
    set path $::env(PATH)
    set ::env(PATH) "$::fake:$path"
    set failed [catch {exec tclsh $::script $mode 2>@1} output]
    set ::env(PATH) $path
    if {$failed} {
        error $output
    }
    return $output
}

proc figures {output name} {
    lmap {all value} [regexp -all -inline -line "^$name = (\\S+)" $output] {set value}
}

test linearity-1 {DNL of one tap raised by 0.3 LSB, through a buffer with a 1 mV offset} -body {
    set output [run_linearity dnl_known dnl [ideal_taps {100 0.3}] {FAKE_OFFSET 1e-3}]
    list [lmap value [figures $output dnl_lsb] {format %.2f $value}] \
        [format %.3f [lindex [figures $output compose_error_lsb] 0]]
} -result {{0.30 -0.30} 0.000}

test linearity-2 {INL at the 33 boundaries, with code 1023 for the last} -body {
    # A bow of 0.8 LSB through the boundaries; code 1024 does not exist, so the fit runs to 1023
    set extra {}
    for {set code 0} {$code < 1024} {incr code} {
        dict set extra $code [expr {0.8 * sin(3.141592653589793 * $code / 1023.0)}]
    }
    set output [run_linearity inl_known inl [ideal_taps $extra] {}]
    lmap value [figures $output inl_lsb] {format %.2f $value}
} -result {0.80 0.00}

test linearity-3 {a sag gives a negative INL, largest printed first} -body {
    set output [run_linearity inl_sag inl [ideal_taps {512 -1.2}] {}]
    lmap value [figures $output inl_lsb] {format %.2f $value}
} -result {0.00 -1.20}

test linearity-4 {a tap missing from the macro's raw file fails} -body {
    run_linearity dnl_missing dnl [ideal_taps] {FAKE_DROP 700}
} -returnCodes error -match glob -result {*taps.raw has no v(xdut.xladder.xfine21.t28)*}

test linearity-5 {a garbled tap value fails} -body {
    run_linearity dnl_garbled dnl [ideal_taps] {FAKE_GARBLE 12}
} -returnCodes error -match glob -result {*taps.raw has '1.2.3' for v(xdut.xladder.xfine0.t12)*}

test linearity-6 {at the nominal point the buffer alone must give the macro's output} -body {
    run_linearity inl_apart inl [ideal_taps] {FAKE_MACRO_SHIFT 0.5e-3}
} -returnCodes error -match glob -result {*the buffer alone gives*}

test linearity-7 {under mismatch the difference of the two buffers is printed, not held} -body {
    set output [run_linearity inl_sample inl [ideal_taps] {FAKE_MACRO_SHIFT 0.5e-3 SIGNOFF_SEED 7}]
    format %.2f [lindex [figures $output compose_error_lsb] 0]
} -result {-0.32}

test linearity-8 {a simulator error fails} -body {
    run_linearity dnl_error dnl [ideal_taps] {FAKE_ERROR 1}
} -returnCodes error -match glob -result {*fake simulator failure*}

test linearity-9 {the ladder's own INL and the quarter-scale tap, apart from the buffer} -body {
    set output [run_linearity inl_ladder inl [ideal_taps {256 0.7}] {FAKE_OFFSET -2e-3}]
    list [lmap value [figures $output ladder_inl_lsb] {format %.2f $value}] \
        [format %.2f [lindex [figures $output tap256_error_lsb] 0]]
} -result {{0.70 0.00} 0.70}

test linearity-10 {the buffer's own offset at 0.7, 1.5 and 2.3 V, low to high, with a tilted offset} -body {
    set output [run_linearity inl_buffer inl [ideal_taps] {FAKE_OFFSET 1e-3 FAKE_SLOPE 2e-3 SIGNOFF_SEED 3}]
    lmap name {low mid high} {format %.3f [lindex [figures $output buffer_offset_${name}_mv] 0]}
} -result {-0.600 1.000 2.600}

test linearity-11 {the buffer points leave INL alone, and the tilt shows at the check code's tap only} -body {
    set output [run_linearity inl_buffer_inl inl [ideal_taps {512 -1.2}] {FAKE_OFFSET -2e-3 FAKE_SLOPE -1e-3}]
    list [lmap value [figures $output inl_lsb] {format %.2f $value}] \
        [format %.3f [lindex [figures $output compose_error_lsb] 0]]
} -result {{0.00 -1.20} -0.045}

test linearity-12 {dnl takes no buffer points and prints no buffer offset} -body {
    set output [run_linearity dnl_buffer dnl [ideal_taps] {FAKE_OFFSET 1e-3}]
    set fd [open [file join $::env(SIGNOFF_DIR) buffer.sp]]
    set deck [read $fd]
    close $fd
    list [llength [figures $output buffer_offset_low_mv]] [regexp -all -line {^alter vsource} $deck]
} -result {0 1025}

cleanupTests
