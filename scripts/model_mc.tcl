#!/usr/bin/env tclsh
# Usage: tclsh scripts/model_mc.tcl PARAMS SIGMAS OUT SEEDS [RANGE_SIGMAS], from the project's root.
source [file join [file dirname [file normalize [info script]]] model_measure.tcl]
source [file join [file dirname [file normalize [info script]]] statistics.tcl]

lassign $argv params sigmas out seeds range_sigmas
if {$params eq "" || $sigmas eq "" || $out eq "" || ![string is integer -strict $seeds] || $seeds < 1 || [llength $argv] > 5} {
    puts stderr "usage: model_mc.tcl PARAMS SIGMAS OUT SEEDS \[RANGE_SIGMAS\]"
    exit 1
}
foreach path [concat $params $sigmas $range_sigmas] {
    if {![file exists $path]} {
        puts stderr "model_mc: no parameter file $path"
        exit 1
    }
}

# PARAMETERS OF THE CORNER
# The corner's own sigmas replace those that the model bench copied into its parameter file.
set nominal [model::read_params $params]
set spread [model::read_params $sigmas]
set merged {}
dict for {name value} $nominal {
    if {![regexp {^(sigma_|rho_|buffer_shape_|buffer_range_shape_)} $name]} {
        lappend merged $name $value
    }
}
foreach name {sigma_segment_rel sigma_unit_rel sigma_refp_v sigma_refn_v sigma_buffer_low_v sigma_buffer_mid_v
        sigma_buffer_high_v rho_buffer_low_mid rho_buffer_low_high rho_buffer_mid_high} {
    if {![dict exists $spread $name]} {
        puts stderr "model_mc: $sigmas has no $name"
        exit 1
    }
}
lappend merged "# MISMATCH ([file tail $sigmas])" {} {*}$spread
set range_modes 0
if {$range_sigmas ne ""} {
    set range_spread [model::read_params $range_sigmas]
    dict for {name value} $range_spread {
        if {![regexp {^buffer_range_shape_} $name] || [dict exists $spread $name]} {
            puts stderr "model_mc: $range_sigmas gives $name, which is not its own"
            exit 1
        }
        if {[regexp {^buffer_range_shape_v_(\d+)_0$} $name -> mode]} {
            incr range_modes
        }
    }
    lappend merged "# SECOND RANGE MISMATCH ([file tail $range_sigmas])" {} {*}$range_spread
}
file mkdir [file dirname $out]
set corner_params [file rootname $out]_params.txt
model::write_params $corner_params "Written by scripts/model_mc.tcl from [file tail $params] and [file tail $sigmas]" $merged

# ICARUS RUN
file delete -force $out
set binary [file rootname $out].vvp
if {[catch {exec iverilog -g2012 -o $binary -s dac10_model_mc -Pdac10_model_mc.SEEDS=$seeds \
        -DMODEL_PARAMS="[file normalize $corner_params]" -DMODEL_MC_OUT="[file normalize $out]" \
        model/dac10_model.sv model/dac10_model_mc.sv 2>@1} message]} {
    puts stderr "model_mc: iverilog failed: $message"
    exit 1
}
if {[catch {exec vvp -n $binary 2>@1} output]} {
    puts stderr "model_mc: the model run failed: $output"
    exit 1
}

# CHECKS
# Every seed must have its line, and the summary must be complete. A parameter file with the second range
# gives its columns and figures too.
set table [measure::read_table $out]
set count [llength [measure::column $table seed]]
if {$count != $seeds} {
    puts stderr "model_mc: $out has $count seeds, not $seeds"
    exit 1
}
set names {nominal_inl_lsb nominal_full_inl_lsb nominal_dnl_lsb inl_worst_lsb full_inl_worst_lsb dnl_worst_lsb
    yield_inl_2lsb_pct yield_inl_1lsb_pct}
set ranges {""}
if {[dict exists $nominal range_ratio]} {
    lappend ranges range_
    lappend names range_nominal_inl_lsb range_nominal_full_inl_lsb range_nominal_dnl_lsb range_inl_worst_lsb \
        range_full_inl_worst_lsb range_dnl_worst_lsb range_yield_inl_2lsb_pct range_yield_inl_1lsb_pct
}
foreach name $names {
    if {![regexp -line "^$name = (\\S+)$" $output -> value] || ![string is double -strict $value]} {
        puts stderr "model_mc: the model run printed no $name"
        exit 1
    }
}
puts $output

# YIELD
# Clopper-Pearson intervals, 95 %, of the share of seeds with INL within each bound, in each range's own LSB
foreach prefix $ranges {
    set worst [measure::column $table ${prefix}inl_worst_lsb]
    foreach bound {1 2} {
        set passed 0
        foreach value $worst {
            if {abs($value) <= $bound} {
                incr passed
            }
        }
        lassign [statistics::clopper_pearson $passed $seeds] lower upper
        puts [format "%syield_inl_%dlsb_seeds = %d" $prefix $bound $passed]
        puts [format "%syield_inl_%dlsb_low_pct = %.2f" $prefix $bound [expr {100.0 * $lower}]]
        puts [format "%syield_inl_%dlsb_high_pct = %.2f" $prefix $bound [expr {100.0 * $upper}]]
    }
}

# SPREAD OF THE DRAW
set inl [measure::column $table inl_worst_lsb]
set low [measure::column $table buffer_low_mv]
set high [measure::column $table buffer_high_mv]
set columns [dict create \
    buffer_low_mv $low \
    buffer_mid_mv [measure::column $table buffer_mid_mv] \
    buffer_high_mv $high \
    buffer_pair_mv [lmap a $low b $high {expr {$b - $a}}] \
    tap256_error_lsb [measure::column $table tap256_error_lsb] \
    ladder_inl_lsb [measure::column $table ladder_inl_lsb] \
    inl_lsb $inl \
    refp_mv [measure::column $table refp_mv] \
    refn_mv [measure::column $table refn_mv]]
dict for {name values} $columns {
    puts [format "sigma_%s = %.4g" $name [statistics::sigma $values]]
}
puts [format "mean_abs_inl_lsb = %.4f" [statistics::mean [lmap value $inl {expr {abs($value)}}]]]
if {"range_" in $ranges} {
    puts "range_buffer_modes = $range_modes"
    set low [measure::column $table range_buffer_low_mv]
    set high [measure::column $table range_buffer_high_mv]
    set inl [measure::column $table range_inl_worst_lsb]
    puts [format "sigma_range_buffer_low_mv = %.4g" [statistics::sigma $low]]
    puts [format "sigma_range_buffer_high_mv = %.4g" [statistics::sigma $high]]
    puts [format "sigma_range_buffer_span_mv = %.4g" [statistics::sigma [lmap a $low b $high {expr {$b - $a}}]]]
    puts [format "sigma_range_ladder_inl_lsb = %.4g" [statistics::sigma [measure::column $table range_ladder_inl_lsb]]]
    puts [format "sigma_range_inl_lsb = %.4g" [statistics::sigma $inl]]
    puts [format "range_mean_abs_inl_lsb = %.4f" [statistics::mean [lmap value $inl {expr {abs($value)}}]]]
}
