package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts datasheet_table.tcl]
set cases [file join $here cases datasheet]

proc table {values} {
    exec tclsh $::script [file join $::cases $values] [file join $::cases limits.toml] 2>@1
}

proc cells {output about} {
    regexp -line "^\\| $about \\|.*$" $output line
    set values {}
    foreach cell [lrange [split $line |] 3 5] {
        lappend values [string trim $cell]
    }
    return $values
}

# Worst values, each given in both orders
test band_takes_farthest {a row with both limits gives the value farthest from the middle} {
    cells [table values.csv] DNL
} {-0.3 -0.3 {}}

test max_takes_largest {a row with a maximum gives its largest value} {
    cells [table values.csv] rise
} {240 {} 240}

test min_takes_least {a row with a minimum gives its least value} {
    cells [table values.csv] margin
} {62 62 {}}

test limit_text {the limit column reads as the limits file gives it} {
    set output [table values.csv]
    list [regexp {\| DNL \| within \+-0.5 LSB \|} $output] [regexp {\| rise \| at most 300 ns \|} $output] \
        [regexp {\| margin \| at least 60 deg \|} $output]
} {1 1 1}

# Bad input
test garbled_value {a value that is not a number fails} {
    list [catch {table garbled.csv} message] [string match *unreadable* $message]
} {1 1}

test unknown_corner {a corner outside the three fails} {
    list [catch {table unknown_corner.csv} message] [string match *corner* $message]
} {1 1}

test missing_file {a missing values file fails} {
    list [catch {table absent.csv} message] [string match *read* $message]
} {1 1}

# Summary with margins
proc summary {values} {
    exec tclsh $::script -summary [file join $::cases $values] [file join $::cases limits.toml] 2>@1
}

proc summary_cells {output about} {
    regexp -line "^\\| $about \\|.*$" $output line
    lmap cell [lrange [split $line |] 3 5] {string trim $cell}
}

test summary_band {a two-sided row gives its margin to the nearer limit, with where it fell} {
    summary_cells [summary values.csv] DNL
} {{-0.3 LSB} {tt, slow_cold} {0.2 LSB (40.0 %)}}

test summary_max {a row with a maximum gives the limit less its largest value} {
    summary_cells [summary values.csv] rise
} {{240 ns} {tt, fast_hot} {60 ns (20.0 %)}}

test summary_min {a row with a minimum gives its least value less the limit} {
    summary_cells [summary values.csv] margin
} {{62 deg} {tt, slow_cold} {2 deg (3.3 %)}}

test summary_missed {a missed limit gives a negative margin} {
    summary_cells [summary missed.csv] rise
} {{330 ns} fast_hot {-30 ns (-10.0 %)}}

test summary_status {the status reads met or missed from the margin's sign} {
    list [regexp -line {^\| rise \|.*\| met \|$} [summary values.csv]] \
        [regexp -line {^\| rise \|.*\| missed \|$} [summary missed.csv]]
} {1 1}

cleanupTests
