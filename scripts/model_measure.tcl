# Block parameters of the real-number model, from the simulator's printed values and tables.
package provide model_measure 1.0
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable lsb [expr {1.6 / 1024}]
}

# RESISTANCES
# Resistance of each piece of a string from the voltages at its nodes, bottom first, and the current
# through it. The sign of the current follows the simulator's source convention, so its magnitude is used.
proc model::pieces {nodes current} {
    if {[llength $nodes] < 2} {
        error "model: a string needs two nodes or more"
    }
    if {![string is double -strict $current] || $current == 0} {
        error "model: no current through the string ($current)"
    }
    set pieces {}
    set below [lindex $nodes 0]
    foreach node [lrange $nodes 1 end] {
        set ohms [expr {($node - $below) / abs($current)}]
        if {$ohms <= 0} {
            error "model: a piece of the string reads [format %.4g $ohms] Ohm"
        }
        lappend pieces $ohms
        set below $node
    }
    return $pieces
}

# Series resistance of a closed switch path, from the tap and BUS voltages and the current out of BUS
proc model::switch_resistance {vtap vbus current} {
    if {$current == 0} {
        error "model: no current through the switches"
    }
    set ohms [expr {($vtap - $vbus) / $current}]
    if {$ohms <= 0} {
        error "model: switch resistance reads [format %.4g $ohms] Ohm"
    }
    return $ohms
}

# WAVEFORMS
# First time after start at which the signal crosses level, or an error if it never does.
proc model::crossing {times values start level} {
    set previous ""
    foreach time $times value $values {
        if {$time < $start} continue
        if {$previous ne "" && ($previous - $level) * ($value - $level) <= 0 && $previous != $value} {
            return [expr {$previous_time + ($time - $previous_time) * ($level - $previous) / double($value - $previous)}]
        }
        set previous $value
        set previous_time $time
    }
    error "model: the signal never crosses [format %.4g $level] after [format %.4g $start]"
}

# Time from start until the signal stays within band of its value at stop. A signal still outside the
# band in the last tenth of the window is an error, not a time.
proc model::settling {times values start stop band} {
    lassign [measure::settle $times $values $start $stop $band] time final settled
    if {!$settled} {
        error "model: the signal has not settled to [format %.3g $band] by [format %.4g $stop]"
    }
    return $time
}

# Slew rate as the 20 % to 80 % slope of a step between two levels, in volts a second
proc model::slew {times values start from to} {
    set low [expr {$from + 0.2 * ($to - $from)}]
    set high [expr {$from + 0.8 * ($to - $from)}]
    set first [crossing $times $values $start $low]
    set second [crossing $times $values $first $high]
    if {$second <= $first} {
        error "model: the step has no rising time"
    }
    return [expr {abs($high - $low) / ($second - $first)}]
}

# Time constant of the tail of a step, from the times at which the error falls within 10 % and within
# 1 % of the step
proc model::tail_tau {times values start stop step} {
    set coarse [settling $times $values $start $stop [expr {0.1 * abs($step)}]]
    set fine [settling $times $values $start $stop [expr {0.01 * abs($step)}]]
    if {$fine <= $coarse} {
        error "model: the tail of the step does not decay"
    }
    return [expr {($fine - $coarse) / log(10.0)}]
}

# Peak deviation of a disturbed node from its value at stop, and the time from the peak until the
# deviation falls to 1/e of it
proc model::recovery {times values start stop} {
    set final [measure::value_at $times $values $stop]
    set peak 0.0
    set peak_time ""
    foreach time $times value $values {
        if {$time < $start || $time > $stop} continue
        if {abs($value - $final) > abs($peak)} {
            set peak [expr {$value - $final}]
            set peak_time $time
        }
    }
    if {$peak_time eq "" || $peak == 0} {
        error "model: no disturbance after [format %.4g $start]"
    }
    set level [expr {$peak / exp(1.0)}]
    foreach time $times value $values {
        if {$time <= $peak_time || $time > $stop} continue
        if {abs($value - $final) <= abs($level)} {
            return [list $peak [expr {$time - $peak_time}]]
        }
    }
    error "model: the disturbance does not recover by [format %.4g $stop]"
}

# PARAMETER FILES
# Lines "name = value", in the order given, after a first line that says how the file was made.
proc model::write_params {path title values} {
    set fd [open $path w]
    puts $fd "# $title"
    foreach {name value} $values {
        if {[string index $name 0] eq "#"} {
            puts $fd $name
            continue
        }
        if {![string is double -strict $value]} {
            close $fd
            error "model: parameter $name has no number ('$value')"
        }
        puts $fd [format "%s = %.10g" $name $value]
    }
    close $fd
}

proc model::read_params {path} {
    if {![file exists $path]} {
        error "model: no parameter file $path"
    }
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "model: $path line $number is garbled: '$line'"
        }
        if {[dict exists $values $name]} {
            error "model: $path gives $name twice"
        }
        dict set values $name $value
    }
    return $values
}

# COMPARISON
# Largest difference between the model and the transistors, in LSB (the first range's unless given), and
# the code where it falls
proc model::worst_error {codes model transistors {lsb ""}} {
    if {$lsb eq ""} {
        set lsb $model::lsb
    }
    if {[llength $codes] == 0 || [llength $model] != [llength $codes] || [llength $transistors] != [llength $codes]} {
        error "model: [llength $codes] codes, [llength $model] model and [llength $transistors] transistor values"
    }
    set worst -1
    set where ""
    foreach code $codes left $model right $transistors {
        if {![string is double -strict $left] || ![string is double -strict $right]} {
            error "model: code $code has no number ('$left', '$right')"
        }
        set error [expr {abs($left - $right) / $lsb}]
        if {$error > $worst} {
            set worst $error
            set where $code
        }
    }
    return [list $worst $where]
}

# Largest magnitude of a list, with its sign
proc model::signed_worst {values} {
    if {[llength $values] == 0} {
        error "model: no values"
    }
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# MISMATCH STATISTICS
# Sample sigma of each named figure and the correlation of each pair, from a list of rows of the same
# figures. Every row is one mismatch sample.
proc model::correlated_spread {names rows} {
    set count [llength $rows]
    if {$count < 3} {
        error "model: $count samples give no spread"
    }
    set deviations {}
    set index 0
    foreach name $names {
        set values {}
        foreach row $rows {
            if {[llength $row] != [llength $names]} {
                error "model: a sample has [llength $row] figures, not [llength $names]"
            }
            set value [lindex $row $index]
            if {![string is double -strict $value]} {
                error "model: $name is '$value', not a number"
            }
            lappend values $value
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
        dict set deviations $name [lmap value $values {expr {$value - $mean}}]
        incr index
    }
    set sigma {}
    foreach name $names {
        set sum 0.0
        foreach value [dict get $deviations $name] {
            set sum [expr {$sum + $value * $value}]
        }
        if {$sum == 0.0} {
            error "model: $name does not vary over the samples"
        }
        dict set sigma $name [expr {sqrt($sum / ($count - 1))}]
    }
    set rho {}
    foreach first $names {
        foreach second [lrange $names [expr {[lsearch $names $first] + 1}] end] {
            set sum 0.0
            foreach a [dict get $deviations $first] b [dict get $deviations $second] {
                set sum [expr {$sum + $a * $b}]
            }
            dict set rho ${first}_$second [expr {$sum / ($count - 1) / [dict get $sigma $first] / [dict get $sigma $second]}]
        }
    }
    return [list $sigma $rho]
}

# NETLIST WIRING
# Ports of a subcircuit, from its .subckt line and any continuation lines, in upper case.
proc model::subckt_ports {text cell} {
    set ports ""
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> rest]} {
                set ports $rest
                set inside 1
            }
            continue
        }
        if {[string index $line 0] ne "+"} {
            break
        }
        append ports " " [string range $line 1 end]
    }
    if {!$inside} {
        error "model: the netlist has no subcircuit $cell"
    }
    return [lmap port [regexp -all -inline {\S+} $ports] {
        if {[string first = $port] >= 0} break
        string toupper $port
    }]
}

# Nodes of an instance line and its continuation lines, without the cell name at the end.
proc model::instance_nodes {text instance} {
    set words {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $instance]} {
                set words [lrange [regexp -all -inline {\S+} $line] 1 end]
                set inside 1
            }
            continue
        }
        if {[string index $line 0] ne "+"} {
            break
        }
        lappend words {*}[regexp -all -inline {\S+} [string range $line 1 end]]
    }
    if {!$inside} {
        error "model: the netlist has no instance $instance"
    }
    return [lrange $words 0 end-1]
}

# Nets of an instance line for a subcircuit's ports, looked up by port name in a dictionary. A port that
# the dictionary does not name is an error, so a changed subcircuit never gets a silently shifted line.
proc model::wire {caller cell ports wiring} {
    set nets {}
    foreach port $ports {
        if {![dict exists $wiring $port]} {
            error "$caller: $cell has a port $port that the deck does not wire"
        }
        lappend nets [dict get $wiring $port]
    }
    return $nets
}
