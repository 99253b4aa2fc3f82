# Linearity and settling figures from tables that ngspice's wrdata writes.
package provide measure 1.0

namespace eval measure {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# TABLES
# A table has a header of vector names (set wr_vecnames, wr_singlescale) and one row of numbers a point.
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "measure: no table $path"
    }
    set fd [open $path]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    if {[llength $lines] < 2} {
        error "measure: $path has no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "measure: $path line $number has [llength $words] values for [llength $names] columns"
        }
        foreach name $names word $words {
            if {![string is double -strict $word]} {
                error "measure: $path line $number: '$word' is not a number"
            }
            dict lappend columns $name $word
        }
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: the table has no column $name (it has [dict keys $table])"
    }
    return [dict get $table $name]
}

proc measure::extremes {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    set sorted [lsort -real $values]
    return [list [lindex $sorted end] [lindex $sorted 0]]
}

# LINEARITY
# DNL of every step, from the output at codes 0, 1, ... N-1 and the endpoint LSB.
proc measure::dnl {volts} {
    set count [llength $volts]
    if {$count < 3} {
        error "measure: DNL needs at least three codes"
    }
    set lsb [expr {([lindex $volts end] - [lindex $volts 0]) / ($count - 1)}]
    if {$lsb == 0} {
        error "measure: the output does not move with the code"
    }
    set steps {}
    for {set k 1} {$k < $count} {incr k} {
        lappend steps [expr {([lindex $volts $k] - [lindex $volts [expr {$k - 1}]]) / $lsb - 1}]
    }
    return $steps
}

# INL at the given codes against the line through the first and last of them.
proc measure::inl {codes volts} {
    if {[llength $codes] != [llength $volts] || [llength $codes] < 2} {
        error "measure: INL needs as many outputs as codes, at least two"
    }
    set first_code [lindex $codes 0]
    set first_volt [lindex $volts 0]
    set span [expr {[lindex $codes end] - $first_code}]
    if {$span == 0} {
        error "measure: the first and last codes are equal"
    }
    set lsb [expr {([lindex $volts end] - $first_volt) / double($span)}]
    if {$lsb == 0} {
        error "measure: the output does not move with the code"
    }
    set errors {}
    foreach code $codes volt $volts {
        lappend errors [expr {($volt - $first_volt) / $lsb - ($code - $first_code)}]
    }
    return $errors
}

# EDGES
# Times at which a logic input crosses half its swing, each with its direction (1 rising, -1 falling).
proc measure::edges {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: edges need as many values as times"
    }
    lassign [extremes $values] high low
    if {$high == $low} {
        return {}
    }
    set half [expr {($high + $low) / 2.0}]
    set found {}
    set previous [lindex $values 0]
    set previous_time [lindex $times 0]
    foreach time $times value $values {
        if {($previous > $half) != ($value > $half)} {
            set crossing [expr {$previous_time + ($time - $previous_time) * ($half - $previous) / double($value - $previous)}]
            lappend found [list $crossing [expr {$value > $previous ? 1 : -1}]]
        }
        set previous $value
        set previous_time $time
    }
    return $found
}

# SETTLING
proc measure::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "measure: $time lies outside the run"
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# Time from start until the signal stays within band of its value at stop, or of target where one is given.
# Returns {time final settled}: settled is 0 where the signal was still outside the band in the last tenth
# of the window.
proc measure::settle {times values start stop band {target ""}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: settling needs as many values as times"
    }
    if {$stop <= $start || $band <= 0} {
        error "measure: settling needs stop after start and a positive band"
    }
    set final [expr {$target eq "" ? [value_at $times $values $stop] : $target}]
    set last_out -1
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t < $start} continue
        if {$t > $stop} break
        if {abs([lindex $values $i] - $final) > $band} {
            set last_out $i
        }
    }
    if {$last_out < 0} {
        return [list 0.0 $final 1]
    }

    # Crossing into the band between the last sample out and the next one
    set t0 [lindex $times $last_out]
    set e0 [expr {abs([lindex $values $last_out] - $final)}]
    set next [expr {$last_out + 1}]
    if {$next >= $count || [lindex $times $next] > $stop} {
        return [list [expr {$stop - $start}] $final 0]
    }
    set t1 [lindex $times $next]
    set e1 [expr {abs([lindex $values $next] - $final)}]
    set crossing [expr {$e0 == $e1 ? $t1 : $t0 + ($t1 - $t0) * ($e0 - $band) / ($e0 - $e1)}]
    set settled [expr {$crossing < $stop - 0.1 * ($stop - $start)}]
    return [list [expr {$crossing - $start}] $final $settled]
}

# TAPS
# Node of the fine tap that code k selects, as ngspice names it inside the macro instance xdut. Code 32 j
# selects the bottom of segment j, which is a coarse node of the ladder array (VREFN for j = 0, VMID for 16).
proc measure::tap_node {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
        error "measure: no tap for code $code"
    }
    set segment [expr {$code / 32}]
    set tap [expr {$code % 32}]
    if {$tap > 0} {
        return "xdut.xladder.xfine$segment.t$tap"
    }
    switch -- $segment {
        0 { return xdut.vrefn }
        16 { return xdut.vmid }
        default { return xdut.xladder.c$segment }
    }
}

# Lines "KEY_INDEX = VALUE" that the simulator's print command writes to its log, as a list of the values
# by index. Every index from 0 to count - 1 must be there exactly once.
proc measure::indexed {path key count} {
    if {![file exists $path]} {
        error "measure: no log $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set values [dict create]
    foreach line [split $text \n] {
        if {![string match -nocase "${key}_*" [string trim $line]]} continue
        if {![regexp -nocase "^\\s*${key}_(\\d+)\\s*=\\s*(\\S+)\\s*\$" $line -> index value]
            || ![string is double -strict $value]} {
            error "measure: $path has a garbled line '$line'"
        }
        set index [scan $index %d]
        if {[dict exists $values $index]} {
            error "measure: $path has ${key}_$index twice"
        }
        dict set values $index $value
    }
    set found {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $values $index]} {
            error "measure: $path has no ${key}_$index ([dict size $values] of $count found)"
        }
        lappend found [dict get $values $index]
    }
    if {[dict size $values] != $count} {
        error "measure: $path has [dict size $values] ${key} values, not $count"
    }
    return $found
}

# DECK RUNS
# The kit's models are read in the simulator's HSPICE mode, as in every bench, on one thread.
proc measure::spice_setup {folder} {
    set fd [open [file join $folder .spiceinit] w]
    puts $fd "set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\nset num_threads=1"
    close $fd
}

# Writes NAME.sp in the folder, runs it there and returns its log. A failed run or an error line in the
# log stops the caller, whose name heads the message.
proc measure::run_deck {caller folder name text} {
    set deck [file join $folder $name.sp]
    set fd [open $deck w]
    puts $fd $text
    close $fd
    set log [file join $folder $name.log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b '$deck'" > $log 2>@1} message]} {
        error "$caller: ngspice failed on $name: $message"
    }
    set fd [open $log]
    set text [read $fd]
    close $fd
    if {[regexp -line -nocase {^\s*error.*$|^.*(no convergence|singular matrix|timestep too small).*$} $text line]} {
        error "$caller: $name: $line"
    }
    return $log
}

# MACRO AND BUFFER DECKS
# At DC no current flows through the selected tap switches, so every tap of the macro comes from one
# operating point, and the output at any code is the buffer's DC transfer at that tap's voltage.
# The macro's operating point at one code prints VOUT as macro_0, VREFP as macro_1 and every tap as tap_K.
# Range 1 sets the range select high.
proc measure::macro_taps_deck {title code {range 0}} {
    set lines [list $title ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    lappend lines ".include $::measure::root/spice/dac10_analog.spice"
    lappend lines ".include $::measure::root/benches/common/macro_bench.spice"
    lappend lines ".include $::measure::root/benches/common/code_bits.spice"
    lappend lines "vcode CODE_VALUE 0 $code"
    lappend lines "ven_source EN_SOURCE 0 {dvdd}" "ren EN_SOURCE EN 1k"
    lappend lines "vrange_source RANGE_SOURCE 0 {dvdd * $range}" "rrange RANGE_SOURCE EN_RANGE 1k"
    lappend lines "xdut AVDD DVDD 0 VREFIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9"
    lappend lines "+ EN EN EN EN_RANGE VOUT dac10_analog"
    lappend lines "* The floating inner nodes of the off stacks in the shifters and decoders need a path to ground at DC."
    lappend lines ".options rshunt=1e12"
    lappend lines ".control" "op"
    lappend lines "let macro_0 = v(vout)" "print macro_0" "let macro_1 = v(xdut.vrefp)" "print macro_1"
    lappend lines "* One look-up of a node takes about 15 ms in a plot of 12k vectors, so the taps leave in one file."
    lappend lines "set filetype=ascii" "write taps.raw"
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Every tap voltage, by code, from the operating point that the macro deck wrote.
proc measure::macro_taps {path} {
    return [measure::raw_op $path [lmap code [measure::codes 1024] {string cat v( [measure::tap_node $code] )}]]
}

proc measure::codes {count} {
    set codes {}
    for {set code 0} {$code < $count} {incr code} {
        lappend codes $code
    }
    return $codes
}

# Values of the named vectors in an ASCII raw file of one operating point. Every name must be there.
proc measure::raw_op {path names} {
    if {![file exists $path]} {
        error "measure: no raw file $path"
    }
    set fd [open $path]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    set start [lsearch -exact $lines Variables:]
    set data [lsearch -exact $lines Values:]
    if {$start < 0 || $data < $start || ![regexp {^No\. Points: 1$} [lsearch -inline -glob $lines {No. Points:*}]]} {
        error "measure: $path is no raw file of one operating point"
    }
    set index [dict create]
    foreach line [lrange $lines $start+1 $data-1] {
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]]} {
            error "measure: $path has a garbled variable line '$line'"
        }
        dict set index [string tolower [lindex $line 1]] [lindex $line 0]
    }
    set values [lrange $lines $data+1 $data+[dict size $index]]
    set values [lreplace $values 0 0 [lindex [lindex $values 0] 1]]
    if {[llength $values] != [dict size $index]} {
        error "measure: $path has [llength $values] values for [dict size $index] variables"
    }
    set found {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $index $key]} {
            error "measure: $path has no $name"
        }
        set value [string trim [lindex $values [dict get $index $key]]]
        if {![string is double -strict $value]} {
            error "measure: $path has '$value' for $name"
        }
        lappend found $value
    }
    return $found
}

# The buffer with its own bias block and enable shifter, in unity gain behind the tap path and BUS load of
# the budget, at each input level; prints the input as in_I and the output as out_I. The buffer's ports are
# wired by name from the netlist's own subcircuit line, and range 1 sets its range select high.
proc measure::buffer_deck {title levels {range 0}} {
    set fd [open $::env(SIGNOFF_NETLIST)]
    set netlist [read $fd]
    close $fd
    if {![regexp -nocase -line {^\.subckt\s+outbuf\s+(.*)$} $netlist -> ports]} {
        error "measure: the netlist has no outbuf"
    }
    set wiring {AVDD AVDD VSS 0 EN EN EN_B EN_B IBIAS IBUF INP BUS INN VOUT OUT VOUT VCM VCM}
    if {$range} {
        dict set wiring RANGE AVDD
        dict set wiring RANGE_B 0
    } else {
        dict set wiring RANGE 0
        dict set wiring RANGE_B AVDD
    }
    set instance xbuf
    foreach port [string toupper $ports] {
        if {![dict exists $wiring $port]} {
            error "measure: outbuf has a port $port that the buffer deck does not wire"
        }
        append instance " " [dict get $wiring $port]
    }
    append instance " outbuf"

    set lines [list $title ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    lappend lines ".include $::measure::root/benches/common/supplies.spice"
    lappend lines "xlsen AVDD DVDD 0 DVDD EN EN_B level_shift"
    lappend lines "xbias AVDD 0 EN EN_B IREFP IREFN IBUF bias"
    foreach net {IREFP IREFN} {
        lappend lines "xdiode_[string tolower $net] $net $net 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0"
    }
    lappend lines "vsource SOURCE 0 dc 1.5" "rsource SOURCE BUS 5k" "cbus BUS 0 1.2p"
    lappend lines $instance "cload VOUT 0 5p"
    lappend lines "* Each point is a cold start. At the default reltol a point that needs gmin stepping can stop"
    lappend lines "* 0.1 mV from its solution, a third of an LSB of the second range, so the tolerance is tighter."
    lappend lines ".options rshunt=1e12 reltol=1e-5"
    lappend lines ".control"
    set index 0
    foreach level $levels {
        lappend lines "alter vsource dc = [format %.9f $level]" "op"
        lappend lines "let in_$index = v(bus)" "print in_$index" "let out_$index = v(vout)" "print out_$index"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}
