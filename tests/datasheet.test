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

cleanupTests
