package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases plots]
source [file join $here .. scripts plots.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# One step of 1.5 LSB at code 512 in an otherwise ideal transfer of every code.
proc write_dnl_transfer {path} {
    set fd [open $path w]
    puts $fd "code tap_v vout_v"
    for {set code 0} {$code < 1024} {incr code} {
        set volt [expr {0.7 + $code * 1.5625e-3 + ($code >= 512 ? 0.5 * 1.5625e-3 : 0.0)}]
        puts $fd [format "%d %.9f %.9f" $code $volt $volt]
    }
    close $fd
}

# LINEARITY
test inl-bow {a 2 LSB triangular bow gives +2 LSB at mid-scale and +1 LSB at a quarter} -body {
    lassign [plots::linearity [file join $cases transfer_inl.txt]] codes dnl inl
    list [llength $codes] [llength $dnl] [near [lindex $inl 16] 2.0 1e-6] [near [lindex $inl 8] 1.0 1e-6] \
        [near [lindex $inl 0] 0.0 1e-9] [near [lindex $inl end] 0.0 1e-9]
} -result {33 0 1 1 1 1}

test dnl-step {a 1.5 LSB step at code 512 is the only large DNL, about +0.5 LSB} -setup {
    set path [makeFile {} plots_dnl_transfer.txt]
    write_dnl_transfer $path
} -body {
    lassign [plots::linearity $path] codes dnl inl
    lassign [measure::extremes $dnl] high low
    list [llength $dnl] [lsearch -real $dnl $high] [near $high [expr {1.5 * 1023 / 1023.5 - 1}] 1e-6] \
        [near $low [expr {1023 / 1023.5 - 1}] 1e-6]
} -cleanup {
    removeFile plots_dnl_transfer.txt
} -result {1023 511 1 1}

test transfer-garbled {a word that is not a number fails} -body {
    plots::linearity [file join $cases transfer_garbled.txt]
} -returnCodes error -match glob -result {*is not a number*}

test transfer-missing {a missing table fails} -body {
    plots::linearity [file join $cases no_such_transfer.txt]
} -returnCodes error -match glob -result {*no table*}

# WRDATA PAIRS
test pairs-read {time and value columns of two vectors} -body {
    lassign [plots::read_pairs [file join $cases pairs.txt] 2] times avdd dvdd
    list $times $avdd $dvdd
} -result {{0.0e+00 1.0e-06 2.0e-06} {-1.0e-03 -1.5e-03 -1.2e-03} {-2.0e-05 -3.0e-05 -2.5e-05}}

test pairs-short {a row with a missing value fails} -body {
    plots::read_pairs [file join $cases pairs_short.txt] 2
} -returnCodes error -match glob -result {*line 1 has 3 values, not 4*}

# LOG FIGURES
test log-figures {each figure once, in the order asked} -body {
    plots::log_figures [file join $cases run.log] {vrefp_v vrefn_v sym_mv}
} -result {2.30036 0.697937 -1.625}

test log-missing {a figure that the log lacks fails} -body {
    plots::log_figures [file join $cases run_missing.log] {vrefp_v vrefn_v sym_mv}
} -returnCodes error -match glob -result {*0 lines for vrefn_v*}

test log-garbled {a figure that is not a number fails} -body {
    plots::log_figures [file join $cases run_garbled.log] {vrefp_v vrefn_v sym_mv}
} -returnCodes error -match glob -result {*vrefp_v as '2.3oo36'*}

# RUN FOLDERS
test folders-layout {signoff's spec/BENCH/CORNER under the given folder, and a bench folder itself} -setup {
    set root [file join [temporaryDirectory] plots_runs]
    file mkdir [file join $root spec symmetry tt_sample_1] [file join $root spec symmetry tt_sample_2] \
        [file join $root spec wake tt]
} -body {
    list [llength [plots::run_folders [list $root] symmetry tt_sample_*]] \
        [file tail [plots::corner_folder [list $root] wake tt]] \
        [file tail [plots::corner_folder [list [file join $root spec wake]] wake tt]] \
        [plots::corner_folder [list $root] wake slow_cold]
} -cleanup {
    file delete -force $root
} -result {2 tt tt {}}

test departure-line {a step of 2 LSB at mid-range departs by -0.875 and +0.875 LSB about the endpoint line} -body {
    set lsb [expr {1.6 / 1024}]
    set departure [plots::departure {0.7 1.4 1.6 2.3} [list 0.0 0.0 [expr {2 * $lsb}] [expr {2 * $lsb}]]]
    lmap value $departure {format %.3f [expr {round($value * 1000) / 1000.0}]}
} -result {0.000 -0.875 0.875 0.000}

test departure-short {a curve short of a value fails} -body {
    plots::departure {0.7 1.5 2.3} {0.0 0.1}
} -returnCodes error -match glob -result {*as many values as levels*}

# SETTLING AGAINST STEP SIZE
test step-sizes-none {a folder with no step-size runs fails} -setup {
    set root [file join [temporaryDirectory] steps_none]
    file mkdir $root
} -body {
    plots::plot_step_sizes $root [temporaryDirectory] [temporaryDirectory]
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*no step-size runs*}

test step-sizes-codes {a post.log that does not name its codes fails} -setup {
    set root [file join [temporaryDirectory] steps_codes]
    set folder [file join $root size_4 spec small_steps tt_size_4_base_510]
    file mkdir $folder
    set fd [open [file join $folder post.log] w]
    puts $fd "t_up_1lsb_ns = 10\nt_down_1lsb_ns = 12"
    close $fd
} -body {
    plots::plot_step_sizes $root [temporaryDirectory] [temporaryDirectory]
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*does not name its codes*}

test carry-step-before {the carry step without the run before the change fails} -body {
    plots::plot_carry_step [list [temporaryDirectory]] "" [temporaryDirectory] [temporaryDirectory]
} -returnCodes error -match glob -result {*needs -before*}

cleanupTests
