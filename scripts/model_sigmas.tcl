#!/usr/bin/env tclsh
# Usage: tclsh scripts/model_sigmas.tcl OUT_FOLDER SAMPLES BUFFER_RUN FIRST SYMMETRY_RUNS, from the project's
# root; writes model/sigmas.txt (tt), model/sigmas_slow_cold.txt and model/sigmas_fast_hot.txt.
source [file join [file dirname [file normalize [info script]]] model_measure.tcl]
source [file join [file dirname [file normalize [info script]]] statistics.tcl]

lassign $argv out samples buffer_run first symmetry_runs
if {$out eq "" || ![string is integer -strict $samples] || $samples < 2 || $buffer_run eq ""
        || ![string is integer -strict $first] || $first < 1 || $symmetry_runs eq ""} {
    puts stderr "usage: model_sigmas.tcl OUT_FOLDER SAMPLES BUFFER_RUN FIRST SYMMETRY_RUNS"
    exit 1
}
set corners {tt slow_cold fast_hot}
set files {tt model/sigmas.txt slow_cold model/sigmas_slow_cold.txt fast_hot model/sigmas_fast_hot.txt}

proc log_figure {log name} {
    set fd [open $log]
    set text [read $fd]
    close $fd
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        puts stderr "model_sigmas: $log has no $name"
        exit 1
    }
    return $value
}

proc sample_logs {folder bench corner least {first 1}} {
    set logs {}
    foreach log [lsort -dictionary [glob -nocomplain [file join $folder spec $bench ${corner}_sample_* run.log]]] {
        if {[regexp {_sample_(\d+)$} [file dirname $log] -> number] && $number >= $first} {
            lappend logs $log
        }
    }
    if {[llength $logs] < $least} {
        puts stderr "model_sigmas: $folder holds [llength $logs] $bench samples at $corner, not $least or more"
        exit 1
    }
    return $logs
}

# BUFFER OFFSET
# Each sample of the buffer's offset bench gives the offset at 0.7, 1.5 and 2.3 V from the same devices,
# and the whole curve every 50 mV, which gives the model's draw its modes. The samples below FIRST draw the
# same buffer devices as the inl row's samples of the same seed, so they are left out, which keeps that
# row an independent check of the model.
set shape_points 33
set buffer {}
foreach corner $corners {
    set levels {low mid high}
    set rows {}
    set curves {}
    foreach log [sample_logs $buffer_run outbuf_offset $corner 10 $first] {
        set row [lmap level $levels {expr {1e-3 * [log_figure $log offset_${level}_mv]}}]
        set curve {}
        for {set point 0} {$point < $shape_points} {incr point} {
            lappend curve [expr {1e-3 * [log_figure $log shape_${point}_mv]}]
        }
        foreach value $row point {0 16 32} {
            if {abs($value - [lindex $curve $point]) > 50e-6} {
                puts stderr "model_sigmas: $log: the swept offset at point $point differs from its operating point"
                exit 1
            }
        }
        lappend rows $row
        lappend curves $curve
    }
    if {[llength $curves] > 64} {
        puts stderr "model_sigmas: [llength $curves] buffer samples at $corner, more than the model's 64 modes"
        exit 1
    }
    lassign [model::correlated_spread $levels $rows] sigma rho
    dict set buffer $corner [list [llength $curves] $sigma $rho [statistics::modes $curves]]
}

# REFERENCE AMPLIFIERS
set reference {}
foreach corner $corners {
    set logs [sample_logs [file join $symmetry_runs symmetry_$corner] symmetry $corner 10]
    set refp [lmap log $logs {expr {1e-3 * [log_figure $log refp_offset_mv]}}]
    set refn [lmap log $logs {expr {1e-3 * [log_figure $log refn_offset_mv]}}]
    dict set reference $corner [list [llength $logs] [statistics::sigma $refp] [statistics::sigma $refn]]
}

# RESISTOR SPREAD
# Each draw gives the spread of its 32 coarse segments and of its 1024 fine units about their own means.
# The sigma is the root mean square of those spreads over the fixed-seed samples, each corrected for the
# degree of freedom that its own mean takes.
file delete -force $out
if {[catch {exec signoff sim model/ladder_mismatch.toml ladder_spread --corner [join $corners ,] --samples $samples \
        -j 1 --out $out >@stdout 2>@stderr} message]} {
    puts stderr "model_sigmas: the mismatch run failed: $message"
    exit 1
}
set ladder {}
foreach corner $corners {
    set logs [sample_logs $out ladder_spread $corner $samples]
    if {[llength $logs] != $samples} {
        puts stderr "model_sigmas: [llength $logs] sample logs at $corner for $samples samples"
        exit 1
    }
    set sigma {}
    foreach name {segment_spread unit_spread} members {32 1024} {
        set sum 0.0
        foreach log $logs {
            set sum [expr {$sum + [log_figure $log $name] ** 2}]
        }
        dict set sigma $name [expr {sqrt($sum / $samples * $members / ($members - 1.0))}]
    }
    dict set ladder $corner $sigma
}

# PARAMETER FILES
foreach corner $corners {
    set sigma [dict get $ladder $corner]
    lassign [dict get $reference $corner] reference_count refp refn
    lassign [dict get $buffer $corner] count buffer_sigma buffer_rho modes
    set values [list \
        "# sigma_segment_rel and sigma_unit_rel: ladder_spread (model/ladder_mismatch.sp), $corner, $samples fixed-seed samples" {} \
        sigma_segment_rel [dict get $sigma segment_spread] \
        sigma_unit_rel [dict get $sigma unit_spread] \
        "# sigma_refp_v and sigma_refn_v: symmetry bench, $corner, $reference_count samples (refp_offset_mv, refn_offset_mv)" {} \
        sigma_refp_v $refp \
        sigma_refn_v $refn \
        "# sigma_buffer_*, rho_buffer_* and buffer_shape_*: outbuf_offset block bench (make buffer), $corner, $count samples from sample $first" {} \
        sigma_buffer_low_v [dict get $buffer_sigma low] \
        sigma_buffer_mid_v [dict get $buffer_sigma mid] \
        sigma_buffer_high_v [dict get $buffer_sigma high] \
        rho_buffer_low_mid [dict get $buffer_rho low_mid] \
        rho_buffer_low_high [dict get $buffer_rho low_high] \
        rho_buffer_mid_high [dict get $buffer_rho mid_high]]
    for {set point 0} {$point < $shape_points} {incr point} {
        lappend values buffer_shape_level_v_$point [expr {0.7 + 0.05 * $point}]
    }
    set index 0
    foreach mode $modes {
        set point 0
        foreach value $mode {
            lappend values buffer_shape_v_${index}_$point $value
            incr point
        }
        incr index
    }
    model::write_params [dict get $files $corner] "Generated by scripts/model_sigmas.tcl (make model-sigmas); do not edit." $values
    puts [format "%s: segment %.4g, unit %.4g, refp %.3g mV, refn %.3g mV, buffer %.3g / %.3g / %.3g mV, correlation %.3f / %.3f / %.3f" \
        $corner [dict get $sigma segment_spread] [dict get $sigma unit_spread] [expr {1e3 * $refp}] [expr {1e3 * $refn}] \
        {*}[lmap level {low mid high} {expr {1e3 * [dict get $buffer_sigma $level]}}] {*}[dict values $buffer_rho]]
}
