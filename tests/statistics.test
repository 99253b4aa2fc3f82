package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts statistics.tcl]

proc rounded {values {digits 4}} {
    lmap value $values {format %.${digits}f $value}
}

# SPREAD
test statistics-1 {sample sigma with n - 1, and |mean| + 3 sigma for either sign of the mean} -body {
    set values {2 4 4 4 5 5 7 9}
    list [rounded [statistics::sigma $values]] [rounded [statistics::three_sigma $values]] \
        [rounded [statistics::three_sigma [lmap value $values {expr {-$value}}]]]
} -result {2.1381 11.4143 11.4143}

test statistics-2 {one value gives no spread} -body {
    statistics::sigma {1.5}
} -returnCodes error -result {statistics: 1 values give no spread}

test statistics-3 {a value that is not a number fails} -body {
    statistics::sigma {1 2 x}
} -returnCodes error -result {statistics: 'x' is not a number}

test statistics-5 {share within a bound counts both signs and the bound itself} -body {
    rounded [statistics::percentile {-1.5 -1.0 -0.2 0.3 0.99 1.01 2.0 0.0} 1.0] 1
} -result 62.5

# CLOPPER-PEARSON
test statistics-6 {none of 10: upper bound 1 - 0.025^(1/10)} -body {
    rounded [statistics::clopper_pearson 0 10]
} -result {0.0000 0.3085}

test statistics-7 {all of 10: lower bound 0.025^(1/10)} -body {
    rounded [statistics::clopper_pearson 10 10]
} -result {0.6915 1.0000}

test statistics-8 {5 of 10 and 1 of 10 against the published exact intervals} -body {
    list [rounded [statistics::clopper_pearson 5 10]] [rounded [statistics::clopper_pearson 1 10]]
} -result {{0.1871 0.8129} {0.0025 0.4450}}

test statistics-9 {999 and 1000 of 1000 seeds} -body {
    list [rounded [statistics::clopper_pearson 999 1000] 5] [rounded [statistics::clopper_pearson 1000 1000] 5]
} -result {{0.99444 0.99997} {0.99632 1.00000}}

test statistics-10 {more passed than trials fails} -body {
    statistics::clopper_pearson 11 10
} -returnCodes error -result {statistics: 11 passed of 10 trials}

test statistics-11 {a count that is not an integer fails} -body {
    statistics::clopper_pearson 9.5 10
} -returnCodes error -match glob -result {*must be integers*}

test statistics-12 {no trials fails} -body {
    statistics::clopper_pearson 0 0
} -returnCodes error -result {statistics: 0 passed of 0 trials}

# SIGMA INTERVAL
test statistics-13 {chi-square interval of a sigma from 16 and from 20 samples} -body {
    list [rounded [statistics::sigma_interval 1.0 16] 3] [rounded [statistics::sigma_interval 2.0 20] 3]
} -result {{0.739 1.548} {1.521 2.921}}

test statistics-14 {one sample gives no interval} -body {
    statistics::sigma_interval 1.0 1
} -returnCodes error -match glob -result {*1 samples give no sigma interval*}

# MODEL DRAWS
test statistics-15 {modes: deviations from the mean curve over sqrt(n - 1), whose squares sum to the variance} -body {
    set modes [statistics::modes {{1 2} {3 6} {5 10}}]
    set variance 0.0
    foreach mode $modes {
        set variance [expr {$variance + [lindex $mode 0] ** 2}]
    }
    list [lmap mode $modes {rounded $mode 3}] [rounded $variance 3]
} -result {{{-1.414 -2.828} {0.000 0.000} {1.414 2.828}} 4.000}

test statistics-16 {a curve short of a point fails} -body {
    statistics::modes {{1 2} {3}}
} -returnCodes error -result {statistics: a curve has 1 points, not 2}

test statistics-17 {three-level spread: held below 0.7 V, halfway on each side, held above 2.3 V} -body {
    rounded [lmap level {0.5 0.7 1.1 1.5 1.9 2.3 2.5} {statistics::three_level 2.0 1.0 -3.0 $level}] 2
} -result {2.00 2.00 1.50 1.00 -1.00 -3.00 -3.00}

cleanupTests
