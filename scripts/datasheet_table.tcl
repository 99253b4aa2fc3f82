#!/usr/bin/env tclsh
# Usage: tclsh scripts/datasheet_table.tcl [-summary] VALUES_CSV LIMITS_TOML...
# Prints the worst figure of each row at each corner as a Markdown table, from a signoff run's values.csv.
# With -summary it prints each row's worst figure over the corners, where it fell, and its margin.

set corners {tt slow_cold fast_hot}

proc fail {message} {
    puts stderr "datasheet_table: $message"
    exit 1
}

# ROWS AND LIMITS
# Only the keys that the table needs are read: name, about, min, max, unit and stretch of each [[spec]].
proc read_rows {paths} {
    set rows {}
    foreach path $paths {
        if {[catch {open $path} fd]} {
            fail "can't read $path"
        }
        set row {}
        foreach line [split [read $fd] \n] {
            set line [string trim $line]
            if {$line eq "\[\[spec\]\]" || [string match {\[*} $line]} {
                if {[dict exists $row name]} {
                    lappend rows $row
                }
                set row {}
                if {$line ne "\[\[spec\]\]"} {
                    continue
                }
                dict set row kind spec
                continue
            }
            if {![dict exists $row kind]} {
                continue
            }
            if {[regexp {^(name|about|unit)\s*=\s*"([^"]*)"} $line -> key value]} {
                dict set row $key $value
            } elseif {[regexp {^(min|max)\s*=\s*(-?[0-9.eE+-]+)} $line -> key value]} {
                dict set row $key $value
            } elseif {[regexp {^stretch\s*=\s*true} $line]} {
                dict set row stretch 1
            }
        }
        if {[dict exists $row name]} {
            lappend rows $row
        }
        close $fd
    }
    return $rows
}

# The worst value is the largest for a row with a maximum, the least for a row with a minimum, and the one
# farthest from the middle of the band for a row with both.
proc worst {row values} {
    set best ""
    set best_badness ""
    foreach value $values {
        if {[dict exists $row min] && [dict exists $row max]} {
            set middle [expr {([dict get $row min] + [dict get $row max]) / 2.0}]
            set badness [expr {abs($value - $middle)}]
        } elseif {[dict exists $row max]} {
            set badness $value
        } elseif {[dict exists $row min]} {
            set badness [expr {-$value}]
        } else {
            fail "row [dict get $row name] has no limit"
        }
        if {$best_badness eq "" || $badness > $best_badness} {
            set best $value
            set best_badness $badness
        }
    }
    return $best
}

proc limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        set low [dict get $row min]
        set high [dict get $row max]
        if {$low == -$high} {
            return "within +-$high$unit"
        }
        return "$low to $high$unit"
    }
    if {[dict exists $row max]} {
        return "at most [dict get $row max]$unit"
    }
    return "at least [dict get $row min]$unit"
}

proc about_text {row} {
    set about [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
    if {[dict exists $row stretch]} {
        append about " (stretch)"
    }
    return $about
}

# Distance from a figure to the nearer limit that it must hold, in the row's unit and as a percentage of
# that limit. It is negative where the limit is missed.
proc margin {row value} {
    set margins {}
    if {[dict exists $row max]} {
        set limit [dict get $row max]
        lappend margins [list [expr {$limit - $value}] $limit]
    }
    if {[dict exists $row min]} {
        set limit [dict get $row min]
        lappend margins [list [expr {$value - $limit}] $limit]
    }
    lassign [lindex [lsort -real -index 0 $margins] 0] distance limit
    if {$limit == 0} {
        return [list $distance ""]
    }
    return [list $distance [expr {100.0 * $distance / abs($limit)}]]
}

# VALUES
set summary [expr {[lindex $argv 0] eq "-summary"}]
if {$summary} {
    set argv [lrange $argv 1 end]
}
if {[llength $argv] < 2} {
    fail "usage: datasheet_table.tcl \[-summary\] VALUES_CSV LIMITS_TOML..."
}
set rows [read_rows [lrange $argv 1 end]]
if {[catch {open [lindex $argv 0]} fd]} {
    fail "can't read [lindex $argv 0]"
}
set lines [split [string trim [read $fd]] \n]
close $fd
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "[lindex $argv 0] has no values header"
}
set values {}
set netlists {}
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
        fail "unreadable line: $line"
    }
    lassign $fields name where value unit netlist
    if {![regexp {^([a-z_]+)} $where -> corner] || $corner ni $::corners} {
        fail "unknown corner in line: $line"
    }
    dict lappend values $name,$corner $value
    dict set netlists $name $netlist
}

# SUMMARY
if {$summary} {
    puts "| Row | Limit | Worst | Where | Margin | Status |"
    puts "|---|---|---|---|---|---|"
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $netlists $name]} {
            continue
        }
        set all {}
        foreach corner $corners {
            if {[dict exists $values $name,$corner]} {
                lappend all {*}[dict get $values $name,$corner]
            }
        }
        set value [worst $row $all]
        set where {}
        foreach corner $corners {
            if {[dict exists $values $name,$corner] && [worst $row [dict get $values $name,$corner]] == $value} {
                lappend where $corner
            }
        }
        lassign [margin $row $value] distance percent
        set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
        set text [format %.4g $distance]$unit
        if {$percent ne ""} {
            append text [format " (%.1f %%)" $percent]
        }
        set status [expr {$distance >= 0 ? "met" : "missed"}]
        puts "| [about_text $row] | [limit_text $row] | [format %.4g $value]$unit | [join $where {, }] | $text | $status |"
    }
    exit 0
}

# TABLE
puts "| Row | Limit | [join $corners { | }] | Netlist |"
puts "|[string repeat ---| [expr {[llength $corners] + 3}]]"
foreach row $rows {
    set name [dict get $row name]
    if {![dict exists $netlists $name]} {
        continue
    }
    set cells {}
    foreach corner $corners {
        if {[dict exists $values $name,$corner]} {
            lappend cells [format %.4g [worst $row [dict get $values $name,$corner]]]
        } else {
            lappend cells ""
        }
    }
    puts "| [about_text $row] | [limit_text $row] | [join $cells { | }] | [dict get $netlists $name] |"
}
