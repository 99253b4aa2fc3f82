#!/usr/bin/env tclsh
# Usage: tclsh scripts/plots.tcl -data "DIR ..." -model DIR -steps DIR -before DIR -out DIR -work DIR ?PLOT ...?
# -steps holds the runs of make step-sizes, and -before a small_steps run of the design before the
# serpentine column order (carry_step only).
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval plots {
    variable corners {slow_cold tt fast_hot}
    variable temperature {slow_cold -40 tt 27 fast_hot 100}
    variable colour {slow_cold #1f4e9c tt #2a9d3a fast_hot #d1495b}
    variable lsb_nominal [expr {1.6 / 1024}]
    variable names {dnl inl model_mc settle switch_r symmetry wake supply buffer_shape step_sizes carry_step
        range_linearity settle_range range_change}
}

# READERS
# A table of named columns, one header line and one row of numbers a line.
proc plots::read_columns {path names} {
    set table [measure::read_table $path]
    set columns {}
    foreach name $names {
        lappend columns [measure::column $table $name]
    }
    return $columns
}

# wrdata without wr_vecnames and wr_singlescale: a time and a value column for each vector.
proc plots::read_pairs {path count} {
    if {![file exists $path]} {
        error "plots: no table $path"
    }
    set fd [open $path]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    set times {}
    set vectors [lrepeat $count {}]
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $count} {
            error "plots: $path line $number has [llength $words] values, not [expr {2 * $count}]"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "plots: $path line $number: '$word' is not a number"
            }
        }
        lappend times [lindex $words 0]
        for {set index 0} {$index < $count} {incr index} {
            lset vectors $index [concat [lindex $vectors $index] [list [lindex $words [expr {2 * $index + 1}]]]]
        }
    }
    if {[llength $times] < 2} {
        error "plots: $path has no data"
    }
    return [list $times {*}$vectors]
}

# Figures that a deck echoes as "name = value" into its log.
proc plots::log_figures {path names} {
    if {![file exists $path]} {
        error "plots: no log $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            error "plots: $path has [expr {[llength $found] / 2}] lines for $name, not one"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "plots: $path gives $name as '$value'"
        }
        lappend values $value
    }
    return $values
}

# DNL of every step and INL at every code, from a transfer table.
proc plots::linearity {path} {
    lassign [read_columns $path {code tap_v vout_v}] codes taps volts
    set inl [measure::inl $codes $volts]
    set dnl {}
    if {[llength $codes] == 1024} {
        set dnl [measure::dnl $volts]
    }
    return [list $codes $dnl $inl]
}

# RUN FOLDERS
# signoff run and signoff sim --out both leave spec/BENCH/CORNER under their folder; a folder that
# already is spec/ or one bench's folder is taken as well.
proc plots::run_folders {roots bench pattern} {
    set found {}
    foreach root $roots {
        foreach base [list [file join $root spec $bench] [file join $root $bench] $root] {
            foreach folder [glob -nocomplain -types d -directory $base $pattern] {
                lappend found [file normalize $folder]
            }
            if {[llength $found]} break
        }
    }
    return [lsort -unique $found]
}

proc plots::corner_folder {roots bench corner} {
    set folders [run_folders $roots $bench $corner]
    if {[llength $folders] > 1} {
        error "plots: more than one $bench run at $corner: $folders"
    }
    return [lindex $folders 0]
}

# GNUPLOT
proc plots::write_data {path rows} {
    set fd [open $path w]
    foreach row $rows {
        puts $fd [join $row " "]
    }
    close $fd
}

proc plots::gnuplot {work name out width height script} {
    set path [file join $work $name.gp]
    set fd [open $path w]
    puts $fd "set terminal pngcairo size $width,$height font 'DejaVu Sans,10'"
    puts $fd "set output '[file join $out $name.png]'"
    puts $fd "set grid lc rgb '#dddddd'"
    puts $fd "set key box opaque"
    puts $fd $script
    close $fd
    exec gnuplot $path 2>@1
    puts "plots: [file join $out $name.png] ([file size [file join $out $name.png]] bytes)"
}

proc plots::label {corner} {
    variable temperature
    return "[string map {_ \\_} $corner] ([dict get $temperature $corner] C)"
}

# One colour a corner in every plot, and the corner's name as the curve's title
proc plots::styled {corner {prefix ""}} {
    variable colour
    return "lc rgb '[dict get $colour $corner]' title '$prefix[label $corner]'"
}

# PLOTS
proc plots::plot_linearity {kind roots work out} {
    variable corners
    set curves {}
    foreach corner $corners {
        set path ""
        foreach bench [expr {$kind eq "dnl" ? {dnl} : {dnl inl}}] {
            set folder [corner_folder $roots $bench $corner]
            if {$folder ne "" && [file exists [file join $folder transfer.txt]]} {
                set path [file join $folder transfer.txt]
                break
            }
        }
        if {$path eq ""} continue
        lassign [linearity $path] codes dnl inl
        set rows {}
        if {$kind eq "dnl"} {
            foreach code [lrange $codes 1 end] value $dnl {
                lappend rows [list $code $value]
            }
        } else {
            foreach code $codes value $inl {
                lappend rows [list $code $value]
            }
        }
        write_data [file join $work $kind.$corner.dat] $rows
        set style [expr {[llength $rows] > 100 ? "lines" : "linespoints pt 7 ps 0.5"}]
        lappend curves "'[file join $work $kind.$corner.dat]' using 1:2 with $style [styled $corner]"
    }
    if {![llength $curves]} {
        error "plots: no transfer.txt of a dnl or inl run at any of $corners under $roots"
    }
    set what [string toupper $kind]
    gnuplot $work $kind $out 640 360 "set xlabel 'code'\nset ylabel '$what (LSB)'\nset xrange \[0:1023\]\nset format y '%g'
set title '$what against code'\nplot [join $curves ", \\\n    "]"
}

proc plots::plot_model_mc {model work out} {
    variable corners
    variable colour
    set curves {}
    set index 0
    set all {}
    foreach corner $corners {
        set path [file join $model mc_$corner.txt]
        if {![file exists $path]} continue
        lassign [read_columns $path {seed inl_worst_lsb dnl_worst_lsb}] seeds inl dnl
        set rows {}
        foreach value $inl {
            lappend rows [list [expr {abs($value)}]]
            lappend all [expr {abs($value)}]
        }
        write_data [file join $work mc.$corner.dat] $rows
        lappend curves "'[file join $work mc.$corner.dat]' using (bin(\$1)):(1.0) smooth frequency with\
            boxes fs transparent solid 0.4 lc rgb '[dict get $colour $corner]' title '[label $corner], [llength $seeds] seeds'"
        incr index
    }
    if {!$index} {
        error "plots: no mc_CORNER.txt for $corners in $model (make model-mc writes them)"
    }
    lassign [measure::extremes $all] high low
    set width [expr {max(($high - $low) / 15.0, 1e-3)}]
    gnuplot $work model_mc $out 640 360 "set xlabel 'worst |INL| (LSB)'\nset ylabel 'seeds'
set title 'Model: worst INL over mismatch seeds'\nwidth = $width\nbin(x) = width * floor(x / width) + width / 2
set boxwidth width\nset yrange \[0:*\]\nplot [join $curves ", \\\n    "]"
}

proc plots::plot_settle {roots work out {range 0}} {
    variable corners
    set lsb_nominal [expr {($range ? 0.4 : 1.6) / 1024}]
    set suffixes [expr {$range ? {_range_1 _range_1.0} : {{}}}]
    set name [expr {$range ? "settle_range" : "settle"}]
    set curves {rise {} fall {}}
    set bands {}
    foreach corner $corners {
        foreach suffix $suffixes {
            set folder [corner_folder $roots settle $corner$suffix]
            if {$folder ne ""} break
        }
        if {$folder eq ""} continue
        lassign [read_columns [file join $folder settle.txt] {time v(vout) v(code9)}] times vout code9
        set edges [measure::edges $times $code9]
        if {[llength $edges] < 3 || [lindex $edges 0 1] != 1 || [lindex $edges 1 1] != -1} {
            error "plots: $folder/settle.txt has the code edges {$edges}, not a rise then a fall"
        }
        foreach step {rise fall} start [list [lindex $edges 0 0] [lindex $edges 1 0]] \
            stop [list [lindex $edges 1 0] [lindex $edges 2 0]] {
            set final [lindex [measure::settle $times $vout $start $stop $lsb_nominal] 1]
            set rows {}
            foreach time $times value $vout {
                if {$time < $start - 20e-9 || $time > $stop} continue
                lappend rows [list [expr {1e9 * ($time - $start)}] $value [expr {($value - $final) / $lsb_nominal}]]
            }
            write_data [file join $work $name.$step.$corner.dat] $rows
            dict lappend curves $step "'[file join $work $name.$step.$corner.dat]' using 1:COLUMN with lines\
                [styled $corner]"
        }
    }
    if {![llength [dict get $curves rise]]} {
        error "plots: no settle run at any of $corners under $roots"
    }
    set span [expr {$range ? {1.25:1.75} : {0.6:2.4}}]
    set script "set multiplot layout 2,2 title 'Full-scale steps into 5 pF[expr {$range ? ", second range" : ""}]'
set xrange \[-20:600\]\n"
    foreach step {rise fall} title {{Rising, code 0 to 1023} {Falling, code 1023 to 0}} {
        set plot [string map {COLUMN 2} [join [dict get $curves $step] ", \\\n    "]]
        append script "set title '$title'\nset xlabel 'time after the code edge (ns)'\nset ylabel 'VOUT (V)'
set yrange \[$span\]\nset key [expr {$step eq "rise" ? "bottom right" : "top right"}]\nplot $plot\n"
    }
    foreach step {rise fall} title {{Rising, error} {Falling, error}} {
        set plot [string map {COLUMN 3} [join [dict get $curves $step] ", \\\n    "]]
        append script "set title '$title'\nset xlabel 'time after the code edge (ns)'\nset ylabel 'VOUT - final (LSB)'
set yrange \[-4:4\]\nset key top right\nplot 1 with lines lc rgb 'gray' dt 2 title '1 LSB band', -1 with lines\
            lc rgb 'gray' dt 2 notitle, $plot\n"
    }
    append script "unset multiplot"
    gnuplot $work $name $out 900 640 $script
}

# DNL and INL of the second range, from the dnl run's second operating point
proc plots::plot_range_linearity {roots work out} {
    variable corners
    set curves {dnl {} inl {}}
    foreach corner $corners {
        set folder [corner_folder $roots dnl $corner]
        if {$folder eq "" || ![file exists [file join $folder transfer_range.txt]]} continue
        lassign [linearity [file join $folder transfer_range.txt]] codes dnl inl
        write_data [file join $work range_dnl.$corner.dat] [lmap code [lrange $codes 1 end] value $dnl {list $code $value}]
        write_data [file join $work range_inl.$corner.dat] [lmap code $codes value $inl {list $code $value}]
        foreach kind {dnl inl} {
            dict lappend curves $kind "'[file join $work range_$kind.$corner.dat]' using 1:2 with lines [styled $corner]"
        }
    }
    if {![llength [dict get $curves dnl]]} {
        error "plots: no transfer_range.txt of a dnl run at any of $corners under $roots"
    }
    gnuplot $work range_linearity $out 640 560 "set multiplot layout 2,1 title 'Second range, nominal'
set xrange \[0:1023\]\nset xlabel 'code'\nset format y '%g'\nset key top right
set ylabel 'DNL (LSB)'\nplot [join [dict get $curves dnl] ", \\\n    "]
set ylabel 'INL (LSB)'\nplot [join [dict get $curves inl] ", \\\n    "]\nunset multiplot"
}

# VOUT and READY through a RANGE change at code 557, both ways
proc plots::plot_range_change {roots work out} {
    variable corners
    set curves {}
    foreach corner $corners {
        foreach direction {up down} patterns [list [list $corner ${corner}_direction_1 ${corner}_direction_1.0] \
            [list ${corner}_direction_0 ${corner}_direction_0.0]] {
            set folder ""
            foreach pattern $patterns {
                set folder [corner_folder $roots range_change $pattern]
                if {$folder ne ""} break
            }
            if {$folder eq ""} continue
            lassign [read_columns [file join $folder range_change.txt] {time v(vout) v(ready) v(range)}] \
                times vout ready range
            set edges [measure::edges $times $range]
            if {[llength $edges] != 1} {
                error "plots: $folder/range_change.txt has the RANGE edges {$edges}, not one"
            }
            set change [lindex $edges 0 0]
            set rows {}
            foreach time $times value $vout level $ready {
                if {$time < $change - 100e-9 || $time > $change + 2.0e-6} continue
                lappend rows [list [expr {1e6 * ($time - $change)}] $value $level]
            }
            write_data [file join $work range_change.$direction.$corner.dat] $rows
            set data "'[file join $work range_change.$direction.$corner.dat]'"
            dict lappend curves $direction "$data using 1:2 with lines lw 2 [styled $corner {VOUT, }]"
            dict lappend curves ${direction}_ready "$data using 1:3 with lines [styled $corner {READY, }]"
        }
    }
    if {![dict exists $curves up]} {
        error "plots: no range_change run at any of $corners under $roots"
    }
    set script "set multiplot layout 2,2 title 'RANGE changed at code 557 on an awake macro'
set xrange \[-0.1:2.0\]\nset xlabel 'time after RANGE (us)'\n"
    foreach direction {up down} title {{0 to 1} {1 to 0}} {
        if {![dict exists $curves $direction]} continue
        append script "set title 'RANGE $title'\nset ylabel 'VOUT (V)'\nset yrange \[*:*\]\nset key right
plot [join [dict get $curves $direction] ", \\\n    "]\n"
    }
    foreach direction {up down} {
        if {![dict exists $curves $direction]} continue
        append script "set title 'READY'\nset ylabel 'READY (V)'\nset yrange \[-0.2:2.2\]\nset key right
plot [join [dict get $curves ${direction}_ready] ", \\\n    "]\n"
    }
    append script "unset multiplot"
    gnuplot $work range_change $out 900 640 $script
}

proc plots::plot_switch_r {roots work out} {
    variable corners
    set curves {}
    foreach corner $corners {
        set folder [corner_folder $roots model $corner]
        if {$folder eq "" || ![file exists [file join $folder switch_r.txt]]} continue
        lassign [read_columns [file join $folder switch_r.txt] {code vtap_v r_ohm}] codes taps ohms
        set rows {}
        foreach code $codes ohm $ohms {
            lappend rows [list $code [expr {$ohm / 1000.0}]]
        }
        write_data [file join $work switch_r.$corner.dat] [lsort -index 0 -integer $rows]
        lappend curves "'[file join $work switch_r.$corner.dat]' using 1:2 with linespoints pt 7 ps 0.6\
            [styled $corner]"
    }
    if {![llength $curves]} {
        error "plots: no switch_r.txt of a model run at any of $corners under $roots"
    }
    gnuplot $work switch_r $out 640 360 "set xlabel 'code'\nset ylabel 'tap switch resistance (kOhm)'
set xrange \[0:1023\]\nset yrange \[0:*\]\nset title 'Tap switch resistance against code'\nset key top left
plot [join $curves ", \\\n    "]"
}

# Departure of a curve from the straight line through its first and last points, in LSB
proc plots::departure {levels values} {
    if {[llength $levels] != [llength $values] || [llength $levels] < 2} {
        error "plots: a curve needs as many values as levels, at least two"
    }
    variable lsb_nominal
    set first [lindex $values 0]
    set slope [expr {([lindex $values end] - $first) / double([lindex $levels end] - [lindex $levels 0])}]
    lmap level $levels value $values {
        expr {($value - $first - $slope * ($level - [lindex $levels 0])) / $lsb_nominal}
    }
}

# The buffer's offset curve of each mismatch sample of the offset bench, less its endpoint line: the
# buffer's own part of INL
proc plots::plot_buffer_shape {roots work out} {
    set levels {}
    for {set point 0} {$point < 33} {incr point} {
        lappend levels [format %.2f [expr {0.7 + 0.05 * $point}]]
    }
    set names [lmap point [lsearch -all [lrepeat 33 x] x] {set point shape_${point}_mv}]
    set folders [lsort -dictionary [run_folders $roots outbuf_offset slow_cold_sample_*]]
    if {[llength $folders] < 2} {
        error "plots: no outbuf_offset samples at slow_cold under $roots"
    }
    set curves {}
    foreach folder $folders {
        lappend curves [departure $levels [lmap value [log_figures [file join $folder run.log] $names] {expr {1e-3 * $value}}]]
    }
    set rows {}
    foreach level $levels index [lsearch -all $levels *] {
        lappend rows [list $level {*}[lmap curve $curves {format %.4f [lindex $curve $index]}]]
    }
    write_data [file join $work buffer_shape.dat] $rows
    gnuplot $work buffer_shape $out 640 360 "set title 'Buffer offset less its endpoint line, [llength $curves] samples, slow\\_cold'
set xlabel 'input level (V)'\nset ylabel 'LSB'\nunset key
plot for \[column = 2:[expr {[llength $curves] + 1}]\] '[file join $work buffer_shape.dat]' using 1:column with lines lw 1 lc rgb '#1f4e9c'"
}

proc plots::plot_symmetry {roots work out} {
    variable corners
    set curves {}
    set count 0
    set title "References across mismatch samples"
    foreach corner $corners {
        set rows {}
        foreach folder [run_folders $roots symmetry ${corner}_sample_*] {
            if {![regexp {_sample_(\d+)$} $folder -> sample]} continue
            lappend rows [list $sample {*}[log_figures [file join $folder run.log] {vrefp_v vrefn_v sym_mv}]]
        }
        set nominal [corner_folder $roots symmetry $corner]
        if {$nominal ne ""} {
            lappend rows [list 0 {*}[log_figures [file join $nominal run.log] {vrefp_v vrefn_v sym_mv}]]
            set title "References across mismatch samples (sample 0 is the nominal run)"
        }
        if {![llength $rows]} continue
        incr count [llength $rows]
        write_data [file join $work symmetry.$corner.dat] [lsort -index 0 -integer $rows]
        set data "'[file join $work symmetry.$corner.dat]'"
        dict lappend curves vrefp "$data using 1:2 with points pt 7 [styled $corner]"
        dict lappend curves vrefn "$data using 1:3 with points pt 5 [styled $corner]"
        dict lappend curves bottom "$data using 1:4 with points pt 7 [styled $corner]"
    }
    if {!$count} {
        error "plots: no symmetry run at any of $corners under $roots"
    }
    gnuplot $work symmetry $out 640 640 "set multiplot layout 3,1 title '$title'
set lmargin 12\nset xlabel 'sample'\nset xtics 2\nset offsets 0.5, 0.5, 0, 0\nset format y '%.4f'\nset key outside right
set ylabel 'VREFP (V)'\nplot [join [dict get $curves vrefp] ", \\\n    "]
set ylabel 'VREFN (V)'\nplot [join [dict get $curves vrefn] ", \\\n    "]
set format y '%g'\nset ylabel 'VREFP + VREFN - 2 VCM (mV)'
plot [join [dict get $curves bottom] ", \\\n    "]\nunset multiplot"
}

proc plots::plot_wake {roots work out} {
    variable corners
    set curves {}
    foreach corner $corners {
        set folder [corner_folder $roots wake $corner]
        if {$folder eq ""} continue
        set names {time v(vout) v(pd) v(xdut.en_bias) v(xdut.en_ref) v(xdut.en_buf)}
        set rows {}
        lassign [read_columns [file join $folder wake.txt] $names] times vout pd bias ref buf
        foreach time $times v $vout p $pd b $bias r $ref u $buf {
            lappend rows [list [expr {1e6 * $time}] $v $p $b $r $u]
        }
        write_data [file join $work wake.$corner.dat] $rows
        set data "'[file join $work wake.$corner.dat]'"
        dict lappend curves top "$data using 1:2 with lines lw 2 [styled $corner {VOUT, }]"
        if {![dict exists $curves bottom]} {
            dict set curves bottom [list "$data using 1:(\$3 + 6) with lines title 'PD'" \
                "$data using 1:(\$4 + 4) with lines title 'EN\\_BIAS'" \
                "$data using 1:(\$5 + 2) with lines title 'EN\\_REF'" \
                "$data using 1:6 with lines title 'EN\\_BUF'"]
        }
    }
    if {![dict exists $curves top]} {
        error "plots: no wake run at any of $corners under $roots"
    }
    gnuplot $work wake $out 700 560 "set multiplot layout 2,1 title 'Wake-up at code 1023'
set lmargin 12\nset xrange \[0:2.3\]\nset xlabel 'time (us)'\nset ylabel 'VOUT (V)'\nset key bottom right
plot [join [dict get $curves top] ", \\\n    "]
set ylabel 'logic levels'\nset ytics ('EN\\_BUF' 0, 'EN\\_REF' 2, 'EN\\_BIAS' 4, 'PD' 6)
set yrange \[-0.5:8.3\]\nset key off\nplot [join [dict get $curves bottom] ", \\\n    "]\nunset multiplot"
}

proc plots::plot_supply {roots work out} {
    variable corners
    set curves {}
    foreach corner $corners {
        set folder [corner_folder $roots supply $corner]
        if {$folder eq ""} continue
        lassign [read_pairs [file join $folder supply.txt] 2] times avdd dvdd
        set rows {}
        foreach time $times a $avdd d $dvdd {
            lappend rows [list [expr {1e6 * $time}] [expr {-1e3 * $a}] [expr {-1e3 * $d}]]
        }
        write_data [file join $work supply.$corner.dat] $rows
        set data "'[file join $work supply.$corner.dat]'"
        lappend curves "$data using 1:2 with lines [styled $corner]"
    }
    if {![llength $curves]} {
        error "plots: no supply run at any of $corners under $roots"
    }
    gnuplot $work supply $out 700 380 "set xlabel 'time (us)'\nset ylabel 'AVDD current (mA)'
set title 'AVDD current at code 512, PD released at 0.1 us and set at 2.5 us'\nset xrange \[0:4.0\]
set yrange \[-0.2:*\]\nplot [join $curves ", \\\n    "]"
}

# Time to settle to 1 LSB against step size, rising and falling, from the post.log of each run of make
# step-sizes, which names its codes in its first line.
proc plots::plot_step_sizes {root work out} {
    variable corners
    set curves {}
    foreach corner $corners {
        set points {}
        foreach folder [glob -nocomplain -types d -directory $root size_*/spec/small_steps/${corner}_*] {
            set log [file join $folder post.log]
            if {![file exists $log]} {
                error "plots: $folder has no post.log"
            }
            set fd [open $log]
            set text [read $fd]
            close $fd
            if {![regexp {code (\d+) to (\d+) and back} $text -> from to]} {
                error "plots: $log does not name its codes"
            }
            lassign [log_figures $log {t_up_1lsb_ns t_down_1lsb_ns}] up down
            lappend points [list [expr {$to - $from}] $up $down]
        }
        if {![llength $points]} continue
        write_data [file join $work step_sizes.$corner.dat] [lsort -integer -index 0 $points]
        lappend curves "'[file join $work step_sizes.$corner.dat]' using 1:2 with linespoints pt 7 [styled $corner {rising, }]"
        lappend curves "'[file join $work step_sizes.$corner.dat]' using 1:3 with linespoints pt 6 dt 2 [styled $corner {falling, }]"
    }
    if {![llength $curves]} {
        error "plots: no step-size runs under $root"
    }
    gnuplot $work step_sizes $out 700 420 "set logscale x\nset xrange \[0.8:1300\]\nset yrange \[0:*\]
set xlabel 'step size (LSB)'\nset ylabel 'time to settle within 1 LSB (ns)'\nset key top left
set title 'Settling against step size, up and back, 5 pF'\nplot [join $curves ", \\\n    "]"
}

# The one-LSB step 511 to 512 at slow_cold and fast_hot, before and after the serpentine column order:
# VOUT less its new level, in LSB, from the small_steps runs at the base code 511.
proc plots::plot_carry_step {roots before work out} {
    variable lsb_nominal
    if {$before eq ""} {
        error "plots: carry_step needs -before, a small_steps run of the binary column order"
    }
    set script "set multiplot layout 1,2 title 'One-LSB step 511 to 512 into 5 pF'\nset xrange \[-10:300\]
set xlabel 'time after the code edge (ns)'\nset ylabel 'VOUT - new level (LSB)'\nset key bottom right\n"
    foreach corner {slow_cold fast_hot} {
        set plot {}
        foreach which {before after} where [list $before $roots] colour {#999999 #1f4e9c} \
            title {{before: binary column order} {after: serpentine order, break-before-make shifters}} {
            set folder [corner_folder $where small_steps $corner]
            if {$folder eq ""} {
                error "plots: no small_steps run at $corner under $where"
            }
            lassign [read_columns [file join $folder small_steps.txt] {time v(vout) v(code0)}] times vout code0
            set edges [measure::edges $times $code0]
            if {[llength $edges] != 2} {
                error "plots: $folder/small_steps.txt has the CODE0 edges {$edges}, not two"
            }
            set start [lindex $edges 0 0]
            set stop [lindex $edges 1 0]
            set final [measure::value_at $times $vout [expr {$stop - 5e-9}]]
            set rows {}
            foreach time $times value $vout {
                if {$time < $start - 10e-9 || $time > $stop} continue
                lappend rows [list [expr {1e9 * ($time - $start)}] [expr {($value - $final) / $lsb_nominal}]]
            }
            write_data [file join $work carry_step.$which.$corner.dat] $rows
            lappend plot "'[file join $work carry_step.$which.$corner.dat]' using 1:2 with lines lw 1.5 lc rgb '$colour' title '$title'"
        }
        append script "set title '[label $corner]'\nplot [join $plot {, }]\n"
    }
    append script "unset multiplot"
    gnuplot $work carry_step $out 1000 400 $script
}

# MAIN
proc plots::main {argv} {
    variable names
    set options [dict create -data build/signoff/dac -model build/model -steps build/step-sizes -before ""\
        -out doc/plots -work build/plots]
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        if {![dict exists $options $option]} {
            error "plots: unknown option $option"
        }
        dict set options $option $value
    }
    set wanted [expr {[llength $argv] ? $argv : $names}]
    foreach name $wanted {
        if {$name ni $names} {
            error "plots: no plot $name (there are $names)"
        }
    }
    if {[auto_execok gnuplot] eq ""} {
        error "plots: gnuplot is missing"
    }
    set roots [dict get $options -data]
    set out [file normalize [dict get $options -out]]
    set work [file normalize [dict get $options -work]]
    file mkdir $out $work
    set failed {}
    foreach name $wanted {
        set status [catch {
            switch -- $name {
                dnl - inl { plot_linearity $name $roots $work $out }
                settle_range { plot_settle $roots $work $out 1 }
                model_mc { plot_model_mc [dict get $options -model] $work $out }
                step_sizes { plot_step_sizes [dict get $options -steps] $work $out }
                carry_step { plot_carry_step $roots [dict get $options -before] $work $out }
                default { plot_$name $roots $work $out }
            }
        } message]
        if {$status} {
            puts stderr "plots: $name failed: $message"
            lappend failed $name
        }
    }
    if {[llength $failed]} {
        puts stderr "plots: not made: $failed"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    plots::main $argv
}
