# Spread and yield of mismatch samples and model seeds.
package provide mismatch_statistics 1.0
package require math::statistics

namespace eval statistics {}

proc statistics::numbers {values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "statistics: '$value' is not a number"
        }
    }
}

proc statistics::mean {values} {
    if {[llength $values] == 0} {
        error "statistics: no values"
    }
    numbers $values
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Sample standard deviation, with n - 1
proc statistics::sigma {values} {
    if {[llength $values] < 2} {
        error "statistics: [llength $values] values give no spread"
    }
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# The sample's worst, |mean| + 3 sigma, which the 3sigma statistic of a spec row takes
proc statistics::three_sigma {values} {
    return [expr {abs([mean $values]) + 3.0 * [sigma $values]}]
}

# Share of the values whose magnitude is at or below bound, in percent
proc statistics::percentile {values bound} {
    if {[llength $values] == 0} {
        error "statistics: no values"
    }
    numbers $values
    set below 0
    foreach value $values {
        if {abs($value) <= $bound} {
            incr below
        }
    }
    return [expr {100.0 * $below / [llength $values]}]
}

# BINOMIAL INTERVAL
# Probability of at most count successes in trials, each with probability p. The terms are summed in logs
# so that a thousand trials neither overflow nor underflow.
proc statistics::binomial_cdf {count trials p} {
    if {$p <= 0.0} {
        return 1.0
    }
    if {$p >= 1.0} {
        return [expr {$count >= $trials ? 1.0 : 0.0}]
    }
    set log_p [expr {log($p)}]
    set log_q [expr {log(1.0 - $p)}]
    set log_choose 0.0
    set sum 0.0
    for {set k 0} {$k <= $count} {incr k} {
        if {$k > 0} {
            set log_choose [expr {$log_choose + log(double($trials - $k + 1) / $k)}]
        }
        set sum [expr {$sum + exp($log_choose + $k * $log_p + ($trials - $k) * $log_q)}]
    }
    return [expr {min($sum, 1.0)}]
}

# The p at which the binomial CDF at count falls to target, by bisection. The CDF falls with p.
proc statistics::binomial_root {count trials target} {
    set low 0.0
    set high 1.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[binomial_cdf $count $trials $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Clopper-Pearson interval of a yield of passed out of trials, as fractions
proc statistics::clopper_pearson {passed trials {confidence 0.95}} {
    if {![string is integer -strict $passed] || ![string is integer -strict $trials]} {
        error "statistics: counts must be integers ('$passed' of '$trials')"
    }
    if {$trials < 1 || $passed < 0 || $passed > $trials} {
        error "statistics: $passed passed of $trials trials"
    }
    if {$confidence <= 0.0 || $confidence >= 1.0} {
        error "statistics: confidence $confidence is not between 0 and 1"
    }
    set tail [expr {(1.0 - $confidence) / 2.0}]
    if {$passed == 0} {
        set lower 0.0
    } else {
        set lower [binomial_root [expr {$passed - 1}] $trials [expr {1.0 - $tail}]]
    }
    if {$passed == $trials} {
        set upper 1.0
    } else {
        set upper [binomial_root $passed $trials $tail]
    }
    return [list $lower $upper]
}

# SIGMA INTERVAL
# Chi-square interval of a sample sigma from count samples of a normal spread
proc statistics::chisquare_root {freedom target} {
    set low 0.0
    set high [expr {10.0 * $freedom + 100.0}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[math::statistics::cdf-chisquare $freedom $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc statistics::sigma_interval {sigma count {confidence 0.95}} {
    if {![string is integer -strict $count] || $count < 2} {
        error "statistics: $count samples give no sigma interval"
    }
    set freedom [expr {$count - 1}]
    set tail [expr {(1.0 - $confidence) / 2.0}]
    set high_chi [chisquare_root $freedom [expr {1.0 - $tail}]]
    set low_chi [chisquare_root $freedom $tail]
    return [list [expr {$sigma * sqrt($freedom / $high_chi)}] [expr {$sigma * sqrt($freedom / $low_chi)}]]
}

# MODEL DRAWS
# Each curve's deviation from the mean curve, over sqrt(n - 1). A normal weight on each of these modes
# draws curves with the samples' own covariance at every point.
proc statistics::modes {curves} {
    set count [llength $curves]
    if {$count < 2} {
        error "statistics: $count curves give no modes"
    }
    set points [llength [lindex $curves 0]]
    foreach curve $curves {
        if {[llength $curve] != $points} {
            error "statistics: a curve has [llength $curve] points, not $points"
        }
        numbers $curve
    }
    set means {}
    for {set point 0} {$point < $points} {incr point} {
        lappend means [mean [lmap curve $curves {lindex $curve $point}]]
    }
    set scale [expr {1.0 / sqrt($count - 1.0)}]
    return [lmap curve $curves {lmap value $curve mean $means {expr {($value - $mean) * $scale}}}]
}

# Offset at a level, spread linearly between its values at 0.7, 1.5 and 2.3 V and held beyond them, as
# the model's three-level draw spreads it
proc statistics::three_level {low mid high level} {
    if {$level <= 0.7} {
        return $low
    }
    if {$level <= 1.5} {
        return [expr {$low + ($mid - $low) * ($level - 0.7) / 0.8}]
    }
    if {$level <= 2.3} {
        return [expr {$mid + ($high - $mid) * ($level - 1.5) / 0.8}]
    }
    return $high
}
