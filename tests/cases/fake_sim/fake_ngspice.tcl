# Stands in for ngspice in the tests of scripts/linearity.tcl. It answers the two decks of that script
# from the environment: FAKE_TAPS names a file of 1024 tap voltages, FAKE_OFFSET is the buffer's offset
# in volts, FAKE_SLOPE tilts the buffer's offset about 1.5 V in volts a volt, FAKE_MACRO_SHIFT moves the
# macro's own output, FAKE_DROP leaves one tap out of the raw file, FAKE_GARBLE spoils one tap's value there
# and FAKE_ERROR adds a simulator error line.
set deck [lindex $argv end]
set fd [open $deck]
set text [read $fd]
close $fd

proc setting {name default} {
    return [expr {[info exists ::env($name)] ? $::env($name) : $default}]
}

set offset [setting FAKE_OFFSET 0.0]
if {[setting FAKE_ERROR 0]} {
    puts "Error: fake simulator failure"
}
if {[string match "linearity: macro*" $text]} {
    set fd [open $::env(FAKE_TAPS)]
    set taps [split [string trim [read $fd]] \n]
    close $fd
    regexp {at code (\d+)} $text -> code
    puts [format "macro_0 = %.10e" [expr {[lindex $taps $code] + $offset + [setting FAKE_MACRO_SHIFT 0.0]}]]
    puts [format "macro_1 = %.10e" 2.3]

    # The taps go to an ASCII raw file of one operating point, named as ngspice names them.
    set names {}
    set values {}
    set index 0
    foreach tap $taps {
        set segment [expr {$index / 32}]
        set position [expr {$index % 32}]
        if {$position > 0} {
            set node xdut.xladder.xfine$segment.t$position
        } elseif {$segment == 0} {
            set node xdut.vrefn
        } elseif {$segment == 16} {
            set node xdut.vmid
        } else {
            set node xdut.xladder.c$segment
        }
        if {$index != [setting FAKE_DROP -1]} {
            lappend names v($node)
            lappend values [expr {$index == [setting FAKE_GARBLE -1] ? "1.2.3" : [format %.10e $tap]}]
        }
        incr index
    }
    set fd [open taps.raw w]
    puts $fd "Title: fake\nPlotname: Operating Point\nNo. Variables: [llength $names]\nNo. Points: 1\nVariables:"
    set index 0
    foreach name $names {
        puts $fd "\t$index\t$name\tvoltage"
        incr index
    }
    puts $fd "Values:\n 0\t[lindex $values 0]"
    foreach value [lrange $values 1 end] {
        puts $fd "\t$value"
    }
    close $fd
} else {
    set index 0
    foreach {-> level} [regexp -all -inline -line {^alter vsource dc = (\S+)$} $text] {
        set tilt [expr {[setting FAKE_SLOPE 0.0] * ($level - 1.5)}]
        puts [format "out_%d = %.10e" $index [expr {$level + $offset + $tilt}]]
        incr index
    }
}
