#!/usr/bin/env tclsh
# Usage: tclsh scripts/post.tcl settle|wake|small_steps|range_change, in a run folder named by SIGNOFF_DIR (default: here).
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set lsb_nominal [expr {1.6 / 1024}]

# Range of a run, from the range select that the deck writes beside its output: 0, or 1 for the second
# range, whose span is a quarter of the first's. It must hold one level through the run.
proc range_of {data name} {
    lassign [measure::extremes [measure::column $data v(en_range)]] high low
    if {$high - $low > 0.2} {
        error "post: $name has the range select from [format %.3g $low] to [format %.3g $high] V, not one level"
    }
    return [expr {$high > 0.8}]
}

proc table {name} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    return [measure::read_table [file join $folder $name]]
}

# Mean of a sampled signal over a window, by the trapezoid rule
proc window_mean {times values from to} {
    set area 0.0
    set first ""
    set previous_time ""
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            if {$previous_time ne ""} {
                set area [expr {$area + ($time - $previous_time) * ($value + $previous_value) / 2}]
            } else {
                set first $time
            }
            set previous_time $time
            set previous_value $value
        }
    }
    if {$first eq "" || $previous_time <= $first} {
        error "post: fewer than two samples between [format %.4g $from] and [format %.4g $to] s"
    }
    return [expr {$area / ($previous_time - $first)}]
}

# The one code that CODE_VALUE holds through a run, one volt a code
proc held_code {data name} {
    lassign [measure::extremes [measure::column $data v(code_value)]] high low
    set code [expr {round($high)}]
    if {$high - $low > 0.01 || abs($high - $code) > 0.01 || $code < 0 || $code > 1023} {
        error "post: $name has CODE_VALUE from [format %.4g $low] to [format %.4g $high] V, not one code"
    }
    return $code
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

# Edges of a logic node that swings at least half of full, its rail; none for a node that only wanders
proc logic_edges {times values full} {
    lassign [measure::extremes $values] high low
    if {$high - $low < $full / 2} {
        return {}
    }
    return [measure::edges $times $values]
}

switch -- [lindex $argv 0] {
    settle {
        # Steps: 0 to 1023, 1023 to 0, 0 to 557, 557 to 0, 0 to 1023, 1023 to 256, each held to the next
        # edge of CODE9, which toggles at every step.
        set data [table settle.txt]
        set times [measure::column $data time]
        set vout [measure::column $data v(vout)]
        set steps [measure::edges $times [measure::column $data v(code9)]]
        if {[lsearch -all -inline -index 1 -subindices $steps *] ne {1 -1 1 -1 1 -1}} {
            error "post: settle.txt has the code edges {$steps}, not six alternating from a rise"
        }
        set starts [lsearch -index 0 -all -inline -subindices $steps *]
        set stops [concat [lrange $starts 1 end] [lindex $times end]]
        set range [range_of $data settle.txt]
        set span [expr {$range ? 0.4 : 1.6}]
        set lsb_nominal [expr {$span / 1024}]

        # The LSB comes from the settled ends of the first two steps, so each band is one real LSB.
        set finals {}
        foreach start [lrange $starts 0 1] stop [lrange $stops 0 1] {
            lappend finals [lindex [measure::settle $times $vout $start $stop $lsb_nominal] 1]
        }
        set lsb [expr {([lindex $finals 0] - [lindex $finals 1]) / 1023}]
        if {$lsb < 0.5 * $lsb_nominal || $lsb > 1.5 * $lsb_nominal} {
            error "post: the full-scale step spans [format %.4g [expr {1023 * $lsb}]] V, far from $span V"
        }
        set results {}
        foreach start $starts stop $stops {
            lappend results [lindex [settle_or_window $times $vout $start $stop $lsb] 0]
        }
        foreach name {t_rise_ns t_fall_ns t_mid_ns t_mid_ns t_rise_ns t_fall_ns} result $results {
            figure $name [expr {1e9 * $result}]
        }
        figure lsb_mv [expr {1000 * $lsb}]

        # VREFN and VMID kick on the falling full-scale step, against their level just before it
        set fall [lindex $starts 1]
        foreach node {vrefn vmid} {
            set values [measure::column $data v(xdut.$node)]
            set before [measure::value_at $times $values $fall]
            set worst 0.0
            foreach time $times value $values {
                if {$time < $fall || $time > [lindex $stops 1]} continue
                set worst [expr {max($worst, abs($value - $before))}]
            }
            figure ${node}_kick_mv [expr {1000 * $worst}]
        }
    }
    wake {
        # One code a run, from power-down. VOUT must enter 2 LSB of the code's ideal output and stay there
        # to the end of the run, which must leave at least 100 ns to show it. READY must rise once, and
        # the VOUT error at that edge is signed (negative while VOUT is still below its code).
        set band [expr {2 * $lsb_nominal}]
        set data [table wake.txt]
        set times [measure::column $data time]
        set vout [measure::column $data v(vout)]

        set code [held_code $data wake.txt]
        set ideal [expr {0.7 + $code * $lsb_nominal}]

        set steps [measure::edges $times [measure::column $data v(pd)]]
        if {[llength $steps] != 1 || [lindex $steps 0 1] != -1} {
            error "post: wake.txt has the PD edges {$steps}, not one falling edge"
        }
        set start [lindex $steps 0 0]
        if {abs([measure::value_at $times $vout $start] - $ideal) <= $band} {
            error "post: wake.txt has VOUT at code $code already when PD falls"
        }

        set stop [lindex $times end]
        lassign [measure::settle $times $vout $start $stop $band $ideal] time
        if {$time <= 0} {
            error "post: wake.txt has VOUT at code $code already when PD falls"
        }
        if {$time >= $stop - $start} {
            error "post: in wake.txt VOUT never stays within 2 LSB of [format %.6g $ideal] V\
                (it ends at [format %.6g [lindex $vout end]] V)"
        }
        if {$stop - ($start + $time) < 100e-9} {
            error "post: in wake.txt VOUT enters its band [format %.0f [expr {1e9 * $time}]] ns\
                after PD, too close to the end of the run to show that it stays"
        }

        # A READY that stays low can still wiggle, and its half swing would read as edges.
        set ready [measure::column $data v(ready)]
        lassign [measure::extremes $ready] high low
        if {$high - $low < 1.0} {
            error "post: in wake.txt READY never rises (it spans [format %.3g $low] to [format %.3g $high] V)"
        }
        set rises [measure::edges $times $ready]
        if {[llength $rises] != 1 || [lindex $rises 0 1] != 1} {
            error "post: wake.txt has the READY edges {$rises}, not one rising edge"
        }
        set ready_at [lindex $rises 0 0]
        if {$ready_at <= $start} {
            error "post: in wake.txt READY rises before PD falls"
        }
        set error_lsb [expr {([measure::value_at $times $vout $ready_at] - $ideal) / $lsb_nominal}]

        puts "note: code $code"
        figure t_wake_ns [expr {1e9 * $time}]
        figure t_ready_ns [expr {1e9 * ($ready_at - $start)}]
        figure ready_err_lsb $error_lsb
    }
    small_steps {
        # One run steps up from its base code and back, by one LSB unless the run's size says more. The
        # LSB is the ladder's own, (VREFP - VREFN) / 1024. Each step is judged from its code edge (the
        # first code bit to cross half its swing) to the next edge or the end of the run: the size between
        # the levels before and after, the excursion outside the band between them, the time to stay
        # within 0.5 LSB of the new level (and within 1 LSB, for the settling curve), and the area between
        # VOUT and the new level over the 300 ns after the edge. The column and row lines that are off
        # both before and after a step must stay off: COL and ROW near VSS, COLB and ROWB near AVDD.
        set data [table small_steps.txt]
        set times [measure::column $data time]
        set vout [measure::column $data v(vout)]

        # Code edges: the edges of the bits that swing at least half the highest bit's level, those within
        # 5 ns of the first of a group being one code edge. A bit that holds still only wanders by the
        # charge that its neighbours couple in, and has no edges.
        set bits {}
        set high 0.0
        for {set bit 0} {$bit < 10} {incr bit} {
            lappend bits [measure::column $data v(code$bit)]
            set high [expr {max($high, [lindex [measure::extremes [lindex $bits end]] 0])}]
        }
        set bit_edges {}
        foreach values $bits {
            foreach edge [logic_edges $times $values $high] {
                lappend bit_edges [lindex $edge 0]
            }
        }
        set starts {}
        foreach time [lsort -real $bit_edges] {
            if {![llength $starts] || $time - [lindex $starts end] > 5e-9} {
                lappend starts $time
            }
        }
        if {[llength $starts] != 2} {
            error "post: small_steps.txt has code edges at [list $starts], not two"
        }
        set stops [list [lindex $starts 1] [lindex $times end]]
        if {[lindex $starts 0] - [lindex $times 0] < 50e-9 || [lindex $stops 1] - [lindex $starts 1] < 300e-9
                || [lindex $starts 1] - [lindex $starts 0] < 300e-9} {
            error "post: small_steps.txt has its code edges at [list $starts] in a run to [lindex $times end] s,\
                which leaves less than 50 ns before the first or 300 ns after either"
        }

        # The code before, between and after the edges, from the ten code bits at half their swing
        set codes {}
        foreach time [list [expr {[lindex $starts 0] / 2}] [expr {([lindex $starts 0] + [lindex $starts 1]) / 2}]\
                [lindex $times end]] {
            set code 0
            for {set bit 0} {$bit < 10} {incr bit} {
                if {[measure::value_at $times [lindex $bits $bit] $time] > $high / 2} {
                    incr code [expr {1 << $bit}]
                }
            }
            lappend codes $code
        }
        lassign $codes base up back
        set size [expr {$up - $base}]
        if {$size < 1 || $back != $base} {
            error "post: small_steps.txt steps through the codes [list $codes], not up and back"
        }

        set range [range_of $data small_steps.txt]
        set span [expr {$range ? 0.4 : 1.6}]
        set lsb_nominal [expr {$span / 1024}]
        set first [lindex $starts 0]
        set vrefp [measure::value_at $times [measure::column $data v(xdut.vrefp)] $first]
        set vrefn [measure::value_at $times [measure::column $data v(xdut.vrefn)] $first]
        set lsb [expr {($vrefp - $vrefn) / 1024}]
        if {$lsb < 0.5 * $lsb_nominal || $lsb > 1.5 * $lsb_nominal} {
            error "post: small_steps.txt has VREFP - VREFN = [format %.4g [expr {$vrefp - $vrefn}]] V, far from $span V"
        }

        # Column and row lines, each with its off level
        set avdd [measure::value_at $times [measure::column $data v(avdd)] $first]
        set lines {}
        foreach kind {col row} {
            for {set line 0} {$line < 32} {incr line} {
                lappend lines [list $kind [measure::column $data v(xdut.$kind$line)] 0.0]
                lappend lines [list $kind [measure::column $data v(xdut.${kind}b$line)] $avdd]
            }
        }

        puts "note: code $base to $up and back, LSB [format %.4f [expr {1000 * $lsb}]] mV"
        set size_worst $size
        set settle_1lsb {}
        set excursion_worst 0.0
        set settle_worst 0.0
        set impulse_worst 0.0
        set peak_worst [dict create col 0.0 row 0.0]
        foreach start $starts stop $stops direction {1 -1} {
            set old [measure::value_at $times $vout $start]
            lassign [settle_or_window $times $vout $start $stop [expr {0.5 * $lsb}]] settle new
            set step [expr {$direction * ($new - $old) / $lsb}]
            if {abs($step - $size) > abs($size_worst - $size)} {
                set size_worst $step
            }
            set settle_worst [expr {max($settle_worst, $settle)}]
            lappend settle_1lsb [lindex [settle_or_window $times $vout $start $stop $lsb] 0]

            set low [expr {min($old, $new)}]
            set top [expr {max($old, $new)}]
            foreach time $times value $vout {
                if {$time < $start} continue
                if {$time > $stop} break
                set excursion_worst [expr {max($excursion_worst, ($value - $top) / $lsb, ($low - $value) / $lsb)}]
            }

            # Trapezoids of |VOUT - new| from the edge to 300 ns after it, with both ends interpolated
            set window [expr {$start + 300e-9}]
            set points [list [list $start [measure::value_at $times $vout $start]]]
            foreach time $times value $vout {
                if {$time <= $start} continue
                if {$time >= $window} break
                lappend points [list $time $value]
            }
            lappend points [list $window [measure::value_at $times $vout $window]]
            set impulse 0.0
            foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
                lassign $a t0 v0
                lassign $b t1 v1
                set impulse [expr {$impulse + 0.5 * (abs($v0 - $new) + abs($v1 - $new)) * ($t1 - $t0)}]
            }
            set impulse_worst [expr {max($impulse_worst, $impulse)}]

            # Lines off before and after the step, and how far each leaves its off level
            foreach entry $lines {
                lassign $entry kind values off
                set levels [list [measure::value_at $times $values $start] [measure::value_at $times $values $stop]]
                if {abs([lindex $levels 0] - $off) > $avdd / 2 || abs([lindex $levels 1] - $off) > $avdd / 2} continue
                set peak [dict get $peak_worst $kind]
                foreach time $times value $values {
                    if {$time < $start} continue
                    if {$time > $stop} break
                    set peak [expr {max($peak, abs($value - $off))}]
                }
                dict set peak_worst $kind $peak
            }
        }

        # Where CODE5 flips, the column decoder's inversion select INV and the column bits A0 to A4 that
        # change with it flip together: the skew is the largest gap between INV's edge and each changing
        # bit's edge at AVDD / 2. At a one-LSB row carry all five change.
        set inv_edges [logic_edges $times [measure::column $data v(xdut.inv)] $avdd]
        set changed [expr {$base ^ $up}]
        set skew ""
        foreach inv_edge $inv_edges {
            set at [lindex $inv_edge 0]
            for {set bit 0} {$bit < 5} {incr bit} {
                if {!(($changed >> $bit) & 1)} continue
                set nearest ""
                foreach edge [logic_edges $times [measure::column $data v(xdut.a$bit)] $avdd] {
                    set gap [expr {[lindex $edge 0] - $at}]
                    if {$nearest eq "" || abs($gap) < abs($nearest)} {
                        set nearest $gap
                    }
                }
                if {$nearest eq "" || abs($nearest) > 10e-9} {
                    error "post: in small_steps.txt A$bit has no edge within 10 ns of INV's edge at [format %.4g $at] s"
                }
                set skew [expr {$skew eq "" ? abs($nearest) : max($skew, abs($nearest))}]
            }
        }
        figure step_lsb $size_worst
        figure excursion_lsb $excursion_worst
        figure settle_ns [expr {1e9 * $settle_worst}]
        figure impulse_nvs [expr {1e9 * $impulse_worst}]
        figure col_peak_v [dict get $peak_worst col]
        figure t_up_1lsb_ns [expr {1e9 * [lindex $settle_1lsb 0]}]
        figure t_down_1lsb_ns [expr {1e9 * [lindex $settle_1lsb 1]}]
        figure row_peak_v [dict get $peak_worst row]
        if {$skew ne ""} {
            figure inv_skew_ps [expr {1e12 * $skew}]
        }
    }
    default {
        puts stderr "usage: post.tcl settle|wake|small_steps"
        exit 1
    }
    range_change {
        # One change of the RANGE pin on an awake macro at one code. VOUT must enter 2 LSB, in the new
        # range's LSB, of its level at the end of the window (PD's rise, or the end of the run) and stay
        # there. The level's own error against the ideal output is the DC transfer's, printed beside.
        # READY must fall after the change and rise once again, and the VOUT error at that edge is
        # signed. A run that takes PD high ends the window 20 ns before PD's edge, and gives the active
        # current over the 400 ns before the edge and the power-down current from 1.2 us after it, AVDD and
        # DVDD together.
        set data [table range_change.txt]
        set times [measure::column $data time]
        set vout [measure::column $data v(vout)]

        set code [held_code $data range_change.txt]
        set changes [measure::edges $times [measure::column $data v(range)]]
        if {[llength $changes] != 1} {
            error "post: range_change.txt has the RANGE edges {$changes}, not one"
        }
        lassign [lindex $changes 0] change direction
        set range [expr {$direction > 0}]
        set lsb [expr {($range ? 0.4 : 1.6) / 1024}]
        set ideal [expr {($range ? 1.3 : 0.7) + $code * $lsb}]
        set band [expr {2 * $lsb}]

        set pd_edges [measure::edges $times [measure::column $data v(pd)]]
        if {[llength $pd_edges] < 1 || [lindex $pd_edges 0 1] != -1 || [lindex $pd_edges 0 0] >= $change} {
            error "post: range_change.txt has the PD edges {$pd_edges}, not a fall before the change"
        }
        set stop [lindex $times end]
        set pd_at ""
        if {[llength $pd_edges] == 2 && [lindex $pd_edges 1 1] == 1} {
            set pd_at [lindex $pd_edges 1 0]
            set stop [expr {$pd_at - 20e-9}]
        } elseif {[llength $pd_edges] != 1} {
            error "post: range_change.txt has the PD edges {$pd_edges}"
        }
        if {abs([measure::value_at $times $vout $change] - $ideal) <= 10 * $band} {
            error "post: range_change.txt has VOUT near the new range's output already when RANGE changes"
        }
        lassign [settle_or_window $times $vout $change $stop $band] time final

        # READY after the change
        set ready [measure::column $data v(ready)]
        set after {}
        foreach edge [measure::edges $times $ready] {
            if {[lindex $edge 0] > $change && [lindex $edge 0] < $stop} {
                lappend after $edge
            }
        }
        if {[lsearch -all -inline -index 1 -subindices $after *] ne {-1 1}} {
            error "post: range_change.txt has the READY edges {$after} after the change, not a fall and a rise"
        }
        set ready_at [lindex $after 1 0]
        set error_lsb [expr {([measure::value_at $times $vout $ready_at] - $final) / $lsb}]

        puts "note: code $code to range $range"
        figure level_err_lsb [expr {($final - $ideal) / $lsb}]
        figure t_change_ns [expr {1e9 * $time}]
        figure t_ready_change_ns [expr {1e9 * ($ready_at - $change)}]
        figure ready_margin_ns [expr {1e9 * ($ready_at - $change - $time)}]
        figure ready_err_lsb $error_lsb

        if {$pd_at ne ""} {
            set current [lmap avdd [measure::column $data i(vavdd)] dvdd [measure::column $data i(vdvdd)] {
                expr {-($avdd + $dvdd)}
            }]
            if {[lindex $times end] < $pd_at + 1.5e-6} {
                error "post: range_change.txt ends before 1.5 us of power-down"
            }
            figure idd_active_ma [expr {1e3 * [window_mean $times $current [expr {$pd_at - 400e-9}] $pd_at]}]
            figure idd_pd_ua [expr {1e6 * [window_mean $times $current [expr {$pd_at + 1.2e-6}] [expr {$pd_at + 1.5e-6}]]}]
        }
    }
}
