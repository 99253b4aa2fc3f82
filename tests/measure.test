package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Ideal transfer of the macro, 0.7 V at code 0, 1.5625 mV a code
proc ideal {code} {
    expr {0.7 + $code * 1.6 / 1024.0}
}

# TABLES
test table-1 {columns read by name} -body {
    set table [measure::read_table [file join $cases two_points.txt]]
    list [measure::column $table time] [measure::column $table v(vout)]
} -result {{0 1e-9} {0.7 0.8}}

test table-2 {a missing file fails} -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {measure: no table*}

test table-3 {a word that is no number fails} -body {
    measure::read_table [file join $cases garbled_number.txt]
} -returnCodes error -match glob -result {*'abc' is not a number}

test table-4 {a row with an extra value fails} -body {
    measure::read_table [file join $cases garbled_columns.txt]
} -returnCodes error -match glob -result {*3 values for 2 columns}

test table-5 {a header alone fails} -body {
    measure::read_table [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*has no data}

test table-6 {a missing column fails} -body {
    measure::column [measure::read_table [file join $cases two_points.txt]] v(bus)
} -returnCodes error -match glob -result {*no column v(bus)*}

# WORST VALUES
test extremes-1 {largest then smallest, rising order} -body {
    measure::extremes {-0.3 0.1 0.45}
} -result {0.45 -0.3}

test extremes-2 {largest then smallest, falling order} -body {
    measure::extremes {0.45 0.1 -0.3}
} -result {0.45 -0.3}

test extremes-3 {no values fails} -body {
    measure::extremes {}
} -returnCodes error -match glob -result {*no values}

# DNL
test dnl-1 {ideal transfer has no DNL} -body {
    set volts {}
    for {set k 0} {$k < 1024} {incr k} { lappend volts [ideal $k] }
    lassign [measure::extremes [measure::dnl $volts]] high low
    expr {[near $high 0 1e-9] && [near $low 0 1e-9]}
} -result 1

test dnl-2 {one wide and one narrow step, signed} -body {
    # Code 600 sits 0.4 LSB high: the step into it is 1.4 LSB and the step out 0.6 LSB.
    set volts {}
    for {set k 0} {$k < 1024} {incr k} {
        lappend volts [expr {[ideal $k] + ($k == 600 ? 0.4 * 1.6 / 1024.0 : 0)}]
    }
    set steps [measure::dnl $volts]
    lassign [measure::extremes $steps] high low
    list [format %.4f $high] [format %.4f $low] [lsearch -real -exact $steps $high]
} -result {0.4000 -0.4000 599}

test dnl-3 {a missing code is DNL -1} -body {
    set volts {}
    for {set k 0} {$k < 64} {incr k} { lappend volts [ideal [expr {$k == 10 ? 9 : $k}]] }
    format %.3f [lindex [measure::extremes [measure::dnl $volts]] 1]
} -result -1.000

test dnl-4 {a flat output fails} -body {
    measure::dnl {1.0 1.0 1.0 1.0}
} -returnCodes error -match glob -result {*does not move*}

# INL
proc boundary_codes {} {
    set codes {}
    for {set j 0} {$j < 32} {incr j} { lappend codes [expr {32 * $j}] }
    lappend codes 1023
}

test inl-1 {a bow of 1.5 LSB at mid-scale, endpoint fit} -body {
    set codes [boundary_codes]
    set volts {}
    foreach code $codes {
        lappend volts [expr {[ideal $code] + 1.5 * 1.6 / 1024.0 * sin(3.141592653589793 * $code / 1023.0)}]
    }
    lassign [measure::extremes [measure::inl $codes $volts]] high low
    list [format %.3f $high] [format %.3f $low]
} -result {1.500 0.000}

test inl-2 {a sag gives a negative INL} -body {
    set codes [boundary_codes]
    set volts {}
    foreach code $codes {
        lappend volts [expr {[ideal $code] - 0.75 * 1.6 / 1024.0 * sin(3.141592653589793 * $code / 1023.0)}]
    }
    format %.3f [lindex [measure::extremes [measure::inl $codes $volts]] 1]
} -result -0.750

test inl-3 {gain and offset errors vanish in the endpoint fit} -body {
    set codes [boundary_codes]
    set volts {}
    foreach code $codes { lappend volts [expr {0.71 + $code * 1.55e-3}] }
    lassign [measure::extremes [measure::inl $codes $volts]] high low
    expr {[near $high 0 1e-9] && [near $low 0 1e-9]}
} -result 1

test inl-4 {code 1024 read back as code 0 is a gross error} -body {
    # The 33rd boundary has no code of its own: asking for 1024 returns VREFN.
    set codes [lreplace [boundary_codes] end end 1024]
    set volts {}
    foreach code $codes { lappend volts [ideal [expr {$code % 1024}]] }
    measure::inl $codes $volts
} -returnCodes error -match glob -result {*does not move*}

test inl-5 {unequal lists fail} -body {
    measure::inl {0 32 64} {0.7 0.75}
} -returnCodes error -match glob -result {*as many outputs as codes*}

# EDGES
test edges-1 {a rising then a falling edge, interpolated at half swing} -body {
    measure::edges {0 1 2 3 4 5} {0 0 1.8 1.8 0.9 0}
} -result {{1.5 1} {4.0 -1}}

test edges-2 {falling first keeps its sign} -body {
    lindex [measure::edges {0 1 2} {1.8 1.8 0}] 0
} -result {1.5 -1}

test edges-3 {a flat signal has no edge} -body {
    measure::edges {0 1 2} {0.5 0.5 0.5}
} -result {}

test edges-4 {unequal lists fail} -body {
    measure::edges {0 1 2} {0 1.8}
} -returnCodes error -match glob -result {*as many values as times}

# SETTLING
proc exponential {from to tau start stop step} {
    set times {}
    set values {}
    for {set t 0} {$t <= $stop + 1e-15} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {$t < $start ? $from : $to + ($from - $to) * exp(-($t - $start) / $tau)}]
    }
    list $times $values
}

test settle-1 {rising exponential, tau 20 ns, into 1 mV of a 1.6 V step} -body {
    lassign [exponential 0.7 2.3 20e-9 100e-9 1.1e-6 0.1e-9] times values
    lassign [measure::settle $times $values 100e-9 1.1e-6 1e-3] time final settled
    # 20 ns x ln(1600)
    list [format %.1f [expr {$time * 1e9}]] [format %.4f $final] $settled
} -result {147.6 2.3000 1}

test settle-7 {a target 3 mV off the final value: the signal never enters 1 mV of it} -body {
    lassign [exponential 0.7 2.3 20e-9 100e-9 1.1e-6 0.1e-9] times values
    lassign [measure::settle $times $values 100e-9 1.1e-6 1e-3 2.303] time final settled
    list [format %.1f [expr {$time * 1e9}]] $final $settled
} -result {1000.0 2.303 0}

test settle-8 {a target within the band of the final value settles later than the final value itself} -body {
    lassign [exponential 0.7 2.3 20e-9 100e-9 1.1e-6 0.1e-9] times values
    # 20 ns x ln(1600 / 0.5)
    format %.1f [expr {[lindex [measure::settle $times $values 100e-9 1.1e-6 1e-3 2.3005] 0] * 1e9}]
} -result {161.4}

test settle-2 {falling exponential gives the same time} -body {
    lassign [exponential 2.3 0.7 20e-9 100e-9 1.1e-6 0.1e-9] times values
    lassign [measure::settle $times $values 100e-9 1.1e-6 1e-3] time final settled
    list [format %.1f [expr {$time * 1e9}]] [format %.4f $final] $settled
} -result {147.6 0.7000 1}

test settle-3 {twice the tau doubles the time} -body {
    lassign [exponential 0.7 2.3 40e-9 100e-9 1.1e-6 0.1e-9] times values
    format %.1f [expr {[lindex [measure::settle $times $values 100e-9 1.1e-6 1e-3] 0] * 1e9}]
} -result 295.1

test settle-4 {a late overshoot counts} -body {
    lassign [exponential 0.7 2.3 20e-9 100e-9 1.1e-6 0.1e-9] times values
    set i [lsearch -real -sorted -increasing -bisect $times 500e-9]
    lset values $i [expr {[lindex $values $i] + 2e-3}]
    near [lindex [measure::settle $times $values 100e-9 1.1e-6 1e-3] 0] 400e-9 0.2e-9
} -result 1

test settle-5 {still moving at the end of the window is not settled} -body {
    lassign [exponential 0.7 2.3 400e-9 100e-9 1.1e-6 0.1e-9] times values
    lindex [measure::settle $times $values 100e-9 1.1e-6 1e-3] 2
} -result 0

test settle-6 {a window outside the run fails} -body {
    lassign [exponential 0.7 2.3 20e-9 100e-9 1.1e-6 0.1e-9] times values
    measure::settle $times $values 100e-9 2e-6 1e-3
} -returnCodes error -match glob -result {*outside the run}

# TAPS
test taps-1 {codes at the coarse boundaries and inside a segment} -body {
    lmap code {0 1 31 32 512 513 1023} {measure::tap_node $code}
} -result {xdut.vrefn xdut.xladder.xfine0.t1 xdut.xladder.xfine0.t31 xdut.xladder.c1 xdut.vmid xdut.xladder.xfine16.t1 xdut.xladder.xfine31.t31}

test taps-2 {code 1024 has no tap} -body {
    measure::tap_node 1024
} -returnCodes error -result {measure: no tap for code 1024}

# DECKS
proc with_netlist {name body} {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) [file join $::cases decks $name]
    set result [uplevel 1 $body]
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    return $result
}

test decks-1 {the buffer is wired by its own port order, one operating point a level} -body {
    set deck [with_netlist outbuf_swapped.spice {measure::buffer_deck title {0.7 2.3}}]
    list [lsearch -inline [split $deck \n] xbuf*] [regexp -all -line {^op$} $deck] \
        [regexp -line {^alter vsource dc = 2\.300000000$} $deck]
} -result {{xbuf VOUT VOUT BUS VCM IBUF EN_B EN 0 AVDD outbuf} 2 1}

test decks-2 {a buffer port that the deck does not know fails} -body {
    with_netlist outbuf_extra_port.spice {measure::buffer_deck title {1.5}}
} -returnCodes error -result {measure: outbuf has a port TRIM that the buffer deck does not wire}

test decks-3 {a netlist without the buffer fails} -body {
    with_netlist no_outbuf.spice {measure::buffer_deck title {1.5}}
} -returnCodes error -result {measure: the netlist has no outbuf}

test decks-4 {the macro deck selects its code and writes every node in one raw file} -body {
    set deck [with_netlist no_outbuf.spice {measure::macro_taps_deck title 557}]
    list [regexp -line {^vcode CODE_VALUE 0 557$} $deck] [regexp -line {^write taps.raw$} $deck] \
        [regexp -all -line {^print macro_\d$} $deck]
} -result {1 1 2}

# RAW FILES
test raw-1 {values by name, in the order asked, whatever the case} -body {
    measure::raw_op [file join $cases raw op.raw] {i(vavdd) V(XDUT.VREFN) v(avdd)}
} -result {-1.250000000000000e-04 6.979464782714365e-01 3.300000000000000e+00}

test raw-2 {a name that the file lacks fails} -body {
    measure::raw_op [file join $cases raw op.raw] {v(avdd) v(xdut.vmid)}
} -returnCodes error -match glob -result {*op.raw has no v(xdut.vmid)}

test raw-3 {a file of more than one point fails} -body {
    measure::raw_op [file join $cases raw tran.raw] {v(out)}
} -returnCodes error -match glob -result {*tran.raw is no raw file of one operating point}

test raw-4 {a file cut short fails} -body {
    measure::raw_op [file join $cases raw short.raw] {v(avdd)}
} -returnCodes error -match glob -result {*short.raw has 2 values for 3 variables}

test raw-5 {a missing file fails} -body {
    measure::raw_op [file join $cases raw none.raw] {v(avdd)}
} -returnCodes error -match glob -result {measure: no raw file *none.raw}

cleanupTests
